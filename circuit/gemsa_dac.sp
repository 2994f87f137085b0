* gemsa_dac: GEMSA's analog macro. A 32-unit rppd string (5 MSBs) picks one resistor; the tap selector puts its
* upper tap on BUSA and its lower tap on BUSB; a binary cap_cmim array (5 LSBs), used flip-around on the
* auto-zeroed PMOS-input Miller buffer, divides the voltage across that resistor. The sequencer (elsewhere, on
* DVDD) drives every switch control; PD (DVDD levels) is shifted to AVDD with no static current and powers the
* buffer and bias down at once, without a clock.
*
* VCM, the buffer's non-inverting input, is the VREFL pin itself: a low-impedance, quiet node at 0.10 V that gives
* the thick-oxide input pair its headroom (review findings R1, R2). In layout it is a wire of its own from the pin,
* apart from the string current; here it is the pin's net.
*
* Hand-written. The capacitors named Cw_* are estimated wire loads on the nets between blocks, not devices: they
* stand in for routing until the blocks are drawn, and are sized from the plan's floorplan (array about
* 200 x 200 um, tap selector beside it, buffer and switches at its edge), at about 0.1 fF/um of Metal2-Metal4.
* The leaf blocks, each in its own file.
.include gemsa_array.sp
.include gemsa_tapsel.sp
.include gemsa_lsbsw.sp
.include gemsa_buf.sp
.include gemsa_bias.sp
.include gemsa_pdls.sp

.subckt gemsa_dac AVDD DVDD VSS VREFH VREFL IBIAS OUT PD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2 SB3 SB4 SOT SO0 SO1 SO2 SO3 SO4 AZ

* The string and the capacitor array (one unit array in layout).
xarray VREFL VREFH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ TOP BT B0 B1 B2 B3 B4 VSS gemsa_array

* The tap selector: tap 0 is the VREFL pin, tap 32 the VREFH pin.
xtapsel VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VREFH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ BUSA BUSB DVDD VSS gemsa_tapsel

* The LSB switches: bus, output and auto-zero switches of the array; VCM clamps the AZ T-switch's middle.
xlsbsw BUSA BUSB OUT TOP VREFL BT B0 B1 B2 B3 B4
+ SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2 SB3 SB4 SOT SO0 SO1 SO2 SO3 SO4 AZ DVDD VSS gemsa_lsbsw

* The buffer: INP = VCM (the VREFL pin), INN = TOP.
xbuf VREFL TOP OUT VBP VBN PDA PDBA AVDD VSS gemsa_buf

* The bias, fed from the IBIAS pin.
xbias IBIAS VBP VBN PDA PDBA AVDD VSS gemsa_bias

* PD from DVDD levels to AVDD levels (AVDD and DVDD may each be anywhere in 1.08 to 1.32 V; review finding R7).
xpdls PD PDA PDBA AVDD DVDD VSS gemsa_pdls

* Estimated wire loads (not devices; see the header).
* Buses: about 400 um each along the tap selector and across the array's edge.
Cw_busa BUSA VSS 40f
Cw_busb BUSB VSS 40f
* TOP: the array's top-plate net, about 150 um to the buffer's input and the AZ switch, shielded.
Cw_top TOP VSS 15f
* OUT: from the buffer to the output switches and the pin, about 300 um.
Cw_out OUT VSS 30f
* Taps: none here. The array's extracted layout carries the taps' wiring from the string to its edge, beside the
* tap selector.
* Bottom plates: each about 100 um from the array to its switches.
Cw_bt BT VSS 10f
Cw_b0 B0 VSS 10f
Cw_b1 B1 VSS 10f
Cw_b2 B2 VSS 10f
Cw_b3 B3 VSS 10f
Cw_b4 B4 VSS 10f
* Bias lines: about 100 um each from the bias to the buffer.
Cw_vbp VBP VSS 10f
Cw_vbn VBN VSS 10f
* Power-down lines at AVDD levels: about 200 um to the buffer and the bias.
Cw_pda PDA VSS 20f
Cw_pdba PDBA VSS 20f
.ends gemsa_dac

* gemsa_dac: GEMSA's analog macro, every block but the sequencer

* Leaf blocks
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

* String and capacitor array, one unit array in layout
xarray VREFL VREFH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ TOP BT B0 B1 B2 B3 B4 VSS gemsa_array

* Tap selector, tap 0 on VREFL and tap 32 on VREFH
xtapsel VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VREFH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ BUSA BUSB DVDD VSS gemsa_tapsel

* LSB switches, VCM on the VREFL pin
xlsbsw BUSA BUSB OUT TOP VREFL BT B0 B1 B2 B3 B4
+ SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2 SB3 SB4 SOT SO0 SO1 SO2 SO3 SO4 AZ DVDD VSS gemsa_lsbsw

* Buffer, INP on VCM and INN on TOP
xbuf VREFL TOP OUT VBP VBN PDA PDBA AVDD VSS gemsa_buf

* Bias
xbias IBIAS VBP VBN PDA PDBA AVDD VSS gemsa_bias

* Power-down level shifter
xpdls PD PDA PDBA AVDD DVDD VSS gemsa_pdls

* Estimated wire loads, not devices, at about 0.1 fF/um

* Buses from the tap selector to the LSB switches, about 200 um each. The selector's own 148 um run past its switches
* is in its extracted layout.
Cw_busa BUSA VSS 20f
Cw_busb BUSB VSS 20f
* TOP, about 150 um, shielded
Cw_top TOP VSS 15f
* OUT, about 300 um
Cw_out OUT VSS 30f
* No tap loads here. The array's extracted layout carries the taps' wiring.
* Bottom plates, about 100 um each
Cw_bt BT VSS 10f
Cw_b0 B0 VSS 10f
Cw_b1 B1 VSS 10f
Cw_b2 B2 VSS 10f
Cw_b3 B3 VSS 10f
Cw_b4 B4 VSS 10f
* Bias lines, about 100 um each
Cw_vbp VBP VSS 10f
Cw_vbn VBN VSS 10f
* Power-down lines, about 200 um each
Cw_pda PDA VSS 20f
Cw_pdba PDBA VSS 20f
.ends gemsa_dac

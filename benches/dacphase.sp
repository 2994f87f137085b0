* GEMSA small-signal fixture, gemsa_dac's leaf blocks held in one phase, for the loop and noise benches

* The including deck reads the blocks' netlists first.

* One control, DVDD or VSS through the driver's 1 kohm
.subckt drive IN VSS params: on=0
VD D VSS {on*dvdd}
RD D IN 1k
.ends drive

* MSB code msb with the data plates on Bus A (upper = 1) or Bus B, or in hold (hold = 1)
.subckt dacphase INN TOP OUT VREFL BUSB BT B0 B1 B2 B3 B4 RL RH AVDD DVDD VSS params: msb=16 upper=0 hold=0

* References through the readout's 50 ohm
RRL RL VREFL 50
RRH RH VREFH 50

* IBIAS source as in the fixture
BIB AVDD IBIAS I = {ibias}*tanh(V(AVDD,IBIAS)/0.05)
RIB AVDD IBIAS 100meg

* Blocks, wired as in gemsa_dac
XPDLS VSS PDA PDBA AVDD DVDD VSS gemsa_pdls
XBIAS IBIAS VBP VBN PDA PDBA AVDD VSS gemsa_bias
XBUF VREFL INN OUT VBP VBN PDA PDBA AVDD VSS gemsa_buf

XARRAY VREFL VREFH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22
+ T23 T24 T25 T26 T27 T28 T29 T30 T31 TOP BT B0 B1 B2 B3 B4 VSS gemsa_array

XTAPSEL VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 VREFH SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26
+ SEL27 SEL28 SEL29 SEL30 SEL31 BUSA BUSB DVDD VSS gemsa_tapsel

XLSBSW BUSA BUSB OUT TOPSW VREFL BT B0 B1 B2 B3 B4 SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2 SB3 SB4 SOT
+ SO0 SO1 SO2 SO3 SO4 AZ DVDD VSS gemsa_lsbsw

* Tap pair of MSB code msb
XSEL0 SEL0 VSS drive on={msb==0}
XSEL1 SEL1 VSS drive on={msb==1}
XSEL2 SEL2 VSS drive on={msb==2}
XSEL3 SEL3 VSS drive on={msb==3}
XSEL4 SEL4 VSS drive on={msb==4}
XSEL5 SEL5 VSS drive on={msb==5}
XSEL6 SEL6 VSS drive on={msb==6}
XSEL7 SEL7 VSS drive on={msb==7}
XSEL8 SEL8 VSS drive on={msb==8}
XSEL9 SEL9 VSS drive on={msb==9}
XSEL10 SEL10 VSS drive on={msb==10}
XSEL11 SEL11 VSS drive on={msb==11}
XSEL12 SEL12 VSS drive on={msb==12}
XSEL13 SEL13 VSS drive on={msb==13}
XSEL14 SEL14 VSS drive on={msb==14}
XSEL15 SEL15 VSS drive on={msb==15}
XSEL16 SEL16 VSS drive on={msb==16}
XSEL17 SEL17 VSS drive on={msb==17}
XSEL18 SEL18 VSS drive on={msb==18}
XSEL19 SEL19 VSS drive on={msb==19}
XSEL20 SEL20 VSS drive on={msb==20}
XSEL21 SEL21 VSS drive on={msb==21}
XSEL22 SEL22 VSS drive on={msb==22}
XSEL23 SEL23 VSS drive on={msb==23}
XSEL24 SEL24 VSS drive on={msb==24}
XSEL25 SEL25 VSS drive on={msb==25}
XSEL26 SEL26 VSS drive on={msb==26}
XSEL27 SEL27 VSS drive on={msb==27}
XSEL28 SEL28 VSS drive on={msb==28}
XSEL29 SEL29 VSS drive on={msb==29}
XSEL30 SEL30 VSS drive on={msb==30}
XSEL31 SEL31 VSS drive on={msb==31}

* Bus, output and AZ switches
XSA0 SA0 VSS drive on={upper*(1-hold)}
XSA1 SA1 VSS drive on={upper*(1-hold)}
XSA2 SA2 VSS drive on={upper*(1-hold)}
XSA3 SA3 VSS drive on={upper*(1-hold)}
XSA4 SA4 VSS drive on={upper*(1-hold)}
XSBT SBT VSS drive on={1-hold}
XSB0 SB0 VSS drive on={(1-upper)*(1-hold)}
XSB1 SB1 VSS drive on={(1-upper)*(1-hold)}
XSB2 SB2 VSS drive on={(1-upper)*(1-hold)}
XSB3 SB3 VSS drive on={(1-upper)*(1-hold)}
XSB4 SB4 VSS drive on={(1-upper)*(1-hold)}
XSOT SOT VSS drive on={hold}
XSO0 SO0 VSS drive on={hold}
XSO1 SO1 VSS drive on={hold}
XSO2 SO2 VSS drive on={hold}
XSO3 SO3 VSS drive on={hold}
XSO4 SO4 VSS drive on={hold}
XAZ AZ VSS drive on={1-hold}

* gemsa_dac's wire-load estimates
CWBUSA BUSA VSS 40f
CWBUSB BUSB VSS 40f
CWTOP TOP VSS 15f
CWOUT OUT VSS 30f
CWBT BT VSS 10f
CWB0 B0 VSS 10f
CWB1 B1 VSS 10f
CWB2 B2 VSS 10f
CWB3 B3 VSS 10f
CWB4 B4 VSS 10f
CWVBP VBP VSS 10f
CWVBN VBN VSS 10f
CWPDA PDA VSS 20f
CWPDBA PDBA VSS 20f

* Pin load
CL OUT VSS 2p

* Bench-only, noiseless current meter on the switch block's TOP: V(TOPSW, TOP) is the current that the AZ switch
* brings onto the top plate's net, in amperes. Opening AZ freezes that charge, so the noise benches take it, not the
* plates' port voltages, whose extracted wiring makes its own broadband noise without moving charge onto the net. A
* resistor, since a controlled source on this branch stops the operating point of the extracted array.
RMTOP TOPSW TOP 1 noisy=0

.ends dacphase

* gemsa_lsbsw: bus, output and auto-zero switches of the cap array
.subckt gemsa_lsbsw BUSA BUSB OUT TOP VCM BT B0 B1 B2 B3 B4 SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2
+ SB3 SB4 SOT SO0 SO1 SO2 SO3 SO4 AZ DVDD VSS

* Termination unit, never on BUSA
XIBTN SBTB SBT VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: 3 fF on the 1 kohm line
XIBTP SBTB SBT DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: 2x n for even edges
XDBTN GBT SBTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: one 1.2 um gate
XDBTP GBT SBTB DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: 2x n
XSBT BT GBT BUSB VSS sg13_lv_nmos w=1.2u l=0.13u m=1 $ unit switch: Ron 0.94-3.9 kohm at slow_cold over 0.10-0.35 V, 1 unit
XIOTN SOTB SOT VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIOTP SOTB SOT DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDOTN GOT SOTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XDBTN
XDOTP GOT SOTB DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XDBTP
XSOT BT GOT OUT VSS sg13_lv_nmos w=1.2u l=0.13u m=1 $ unit switch to OUT, 1 unit

* C0, one unit
XIA0N SA0B SA0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIA0P SA0B SA0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDA0N GA0 SA0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XDBTN
XDA0P GA0 SA0B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XDBTP
XSA0 B0 GA0 BUSA VSS sg13_lv_nmos w=1.2u l=0.13u m=1 $ unit switch x1: with C0
XIB0N SB0B SB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIB0P SB0B SB0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDB0N GB0 SB0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XDBTN
XDB0P GB0 SB0B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XDBTP
XSB0 B0 GB0 BUSB VSS sg13_lv_nmos w=1.2u l=0.13u m=1 $ unit switch x1: with C0
XIO0N SO0B SO0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIO0P SO0B SO0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDO0N GO0 SO0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XDBTN
XDO0P GO0 SO0B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XDBTP
XSO0 B0 GO0 OUT VSS sg13_lv_nmos w=1.2u l=0.13u m=1 $ unit switch x1: with C0

* C1, two units
XIA1N SA1B SA1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIA1P SA1B SA1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDA1N GA1 SA1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: 2.4 um of gate
XDA1P GA1 SA1B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: 2x n
XSA1 B1 GA1 BUSA VSS sg13_lv_nmos w=1.2u l=0.13u m=2 $ unit switch x2: with C1
XIB1N SB1B SB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIB1P SB1B SB1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDB1N GB1 SB1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XDA1N
XDB1P GB1 SB1B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XDA1P
XSB1 B1 GB1 BUSB VSS sg13_lv_nmos w=1.2u l=0.13u m=2 $ unit switch x2: with C1
XIO1N SO1B SO1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIO1P SO1B SO1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDO1N GO1 SO1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XDA1N
XDO1P GO1 SO1B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XDA1P
XSO1 B1 GO1 OUT VSS sg13_lv_nmos w=1.2u l=0.13u m=2 $ unit switch x2: with C1

* C2, four units
XIA2N SA2B SA2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIA2P SA2B SA2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDA2N GA2 SA2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: 4.8 um of gate
XDA2P GA2 SA2B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: 2x n
XSA2 B2 GA2 BUSA VSS sg13_lv_nmos w=1.2u l=0.13u m=4 $ unit switch x4: with C2
XIB2N SB2B SB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIB2P SB2B SB2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDB2N GB2 SB2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XDA2N
XDB2P GB2 SB2B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XDA2P
XSB2 B2 GB2 BUSB VSS sg13_lv_nmos w=1.2u l=0.13u m=4 $ unit switch x4: with C2
XIO2N SO2B SO2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIO2P SO2B SO2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDO2N GO2 SO2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XDA2N
XDO2P GO2 SO2B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XDA2P
XSO2 B2 GO2 OUT VSS sg13_lv_nmos w=1.2u l=0.13u m=4 $ unit switch x4: with C2

* C3, eight units
XIA3N SA3B SA3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIA3P SA3B SA3 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDA3N GA3 SA3B VSS VSS sg13_lv_nmos w=1u l=0.13u $ gate driver n: 9.6 um of gate, < 1 ns edges
XDA3P GA3 SA3B DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ gate driver p: 2x n
XSA3 B3 GA3 BUSA VSS sg13_lv_nmos w=1.2u l=0.13u m=8 $ unit switch x8: with C3
XIB3N SB3B SB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIB3P SB3B SB3 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDB3N GB3 SB3B VSS VSS sg13_lv_nmos w=1u l=0.13u $ gate driver n: as XDA3N
XDB3P GB3 SB3B DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ gate driver p: as XDA3P
XSB3 B3 GB3 BUSB VSS sg13_lv_nmos w=1.2u l=0.13u m=8 $ unit switch x8: with C3
XIO3N SO3B SO3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIO3P SO3B SO3 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDO3N GO3 SO3B VSS VSS sg13_lv_nmos w=1u l=0.13u $ gate driver n: as XDA3N
XDO3P GO3 SO3B DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ gate driver p: as XDA3P
XSO3 B3 GO3 OUT VSS sg13_lv_nmos w=1.2u l=0.13u m=8 $ unit switch x8: with C3

* C4, sixteen units
XIA4N SA4B SA4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIA4P SA4B SA4 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDA4N GA4 SA4B VSS VSS sg13_lv_nmos w=2u l=0.13u $ gate driver n: 19.2 um of gate, < 1 ns edges
XDA4P GA4 SA4B DVDD DVDD sg13_lv_pmos w=4u l=0.13u $ gate driver p: 2x n
XSA4 B4 GA4 BUSA VSS sg13_lv_nmos w=1.2u l=0.13u m=16 $ unit switch x16: with C4
XIB4N SB4B SB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIB4P SB4B SB4 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDB4N GB4 SB4B VSS VSS sg13_lv_nmos w=2u l=0.13u $ gate driver n: as XDA4N
XDB4P GB4 SB4B DVDD DVDD sg13_lv_pmos w=4u l=0.13u $ gate driver p: as XDA4P
XSB4 B4 GB4 BUSB VSS sg13_lv_nmos w=1.2u l=0.13u m=16 $ unit switch x16: with C4
XIO4N SO4B SO4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIO4P SO4B SO4 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XDO4N GO4 SO4B VSS VSS sg13_lv_nmos w=2u l=0.13u $ gate driver n: as XDA4N
XDO4P GO4 SO4B DVDD DVDD sg13_lv_pmos w=4u l=0.13u $ gate driver p: as XDA4P
XSO4 B4 GO4 OUT VSS sg13_lv_nmos w=1.2u l=0.13u m=16 $ unit switch x16: with C4

* AZ T-switch, break-before-make without a clock
XIAZN AZB AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XIBTN
XIAZP AZB AZ DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XIBTP
XTAZN AZ1 AZB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ second inverter n: one NOR input to drive
XTAZP AZ1 AZB DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ second inverter p: 2x n
* G1 = NOR(AZB, G3): XAZ1 opens first, as soon as AZB rises, and closes only with the clamp open.
XG1NA G1 AZB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR n: pulls G1 low (XAZ1 and XG1B gates, a few fF) in < 0.2 ns
XG1NB G1 G3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR n: holds G1 low while the clamp is on
XG1PA G1X AZB DVDD DVDD sg13_lv_pmos w=2u l=0.13u $ NOR p: two in series, so 2x the inverter's p
XG1PB G1 G3 G1X DVDD sg13_lv_pmos w=2u l=0.13u $ NOR p: as XG1PA
* G1B = not G1 with a low threshold (strong n, weak p): rises only once G1 is near a thin-oxide n
* threshold, below the thick-oxide XAZ1's (whose source also sits 0.10 V up), so XAZ1 is off first.
XG1BN G1B G1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ strong n: holds G1B low until G1 nears Vth
XG1BP G1B G1 DVDD DVDD sg13_lv_pmos w=0.3u l=1u $ weak p (long L): pulls G1B up only when the n lets go
* G2 = NOR(G1B, G3): XAZ2 opens only after XAZ1 is off, so MID stays on OUT (low impedance) while
* XAZ1's channel charge leaves, and closes only with the clamp open.
XG2NA G2 G1B VSS VSS sg13_lv_nmos w=1u l=0.13u $ NOR n: 8 um of XAZ2 gate
XG2NB G2 G3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ NOR n: holds G2 low while the clamp is on
XG2PA G2X G1B DVDD DVDD sg13_lv_pmos w=4u l=0.13u $ NOR p: two in series into 8 um of gate, about 1 ns
XG2PB G2 G3 G2X DVDD sg13_lv_pmos w=4u l=0.13u $ NOR p: as XG2PA
* G3 = NOR(AZ1, G2): the clamp closes only after XAZ2 (and so XAZ1) is off, and opens first.
XG3NA G3 AZ1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR n: clamp off as soon as AZ rises
XG3NB G3 G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ NOR n: clamp off while XAZ2 is on
XG3PA G3X AZ1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ NOR p: two in series, small load
XG3PB G3 G2 G3X DVDD sg13_lv_pmos w=1u l=0.13u $ NOR p: as XG3PA
* Switch devices
XAZ1 TOP G1 MID VSS sg13_hv_nmos w=3u l=0.45u $ TOP side, thick oxide: 0.014 pA/mV off per 1.5 um; 1.5 um gave the AZ loop 58.6 deg with DVDD at 1.08 V, fast and hot, 3 um 65.0
XAZ2 MID G2 OUT VSS sg13_lv_nmos w=8u l=0.13u $ OUT side, about 0.1 kohm of the series Ron; its injection goes to MID and OUT only
XAZ3 MID G3 VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ clamp: holds MID at VCM in hold against XAZ2's leakage
.ends gemsa_lsbsw

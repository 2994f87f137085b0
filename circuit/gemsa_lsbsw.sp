* gemsa_lsbsw: GEMSA's LSB switches. For each binary data capacitor Ci (bottom plate Bi, i = 0..4,
* 1/2/4/8/16 units of 250 fF) a switch to BUSA (SAi), to BUSB (SBi) and to OUT (SOi); for the
* termination unit (bottom plate BT) a switch to BUSB (SBT) and to OUT (SOT), never to BUSA. The
* auto-zero switch joins TOP to OUT as an NMOS-only T-switch whose middle node is clamped to VCM
* when it is open. Logic 1 on a control = switch closed.
*
* NMOS only: every switched node (buses, plates, OUT, TOP, VCM) sits between 0.10 and 0.35 V, so an
* NMOS with its gate at DVDD has 0.73 V or more of gate drive even at 1.08 V, while a PMOS with its
* gate at VSS would see at most 0.35 V of source-gate voltage, below its threshold: it would add
* only charge, junction and gate leakage. Bodies on VSS. L = 0.13 um everywhere: the kit's devices
* have halo implants, so a longer L lowers Vth and raises off leakage (and Ron x charge grows as L^2).
*
* Bus and output switches: one unit sg13_lv_nmos 1.2/0.13 um per capacitor unit (m = 1, 2, 4, 8, 16,
* termination 1), so Ron x C is the same for every capacitor. Ron of the unit at slow_cold (ss,
* -40 C, DVDD 1.08 V): 0.94 kohm at 0.10 V, 3.9 kohm at 0.35 V (budget 5 kohm); the x16 switch of
* C4 0.06 / 0.25 kohm. So tau = Ron x C <= 1 ns for every capacitor and the bus's settling is set
* by the tap path (string and tap switch, up to about 13 kohm on up to 8 pF: 0.1 us, ten time
* constants in the 1.5 us AZ phase), not by these switches. The OUT switches put a zero at
* 1/(2 pi Ron C) >= 160 MHz into the hold loop, far above the buffer's GBW. Their charge injection
* does not move OUT's final value: TOP's charge is frozen when the AZ switch opens, and every bottom
* plate is then driven (bottom-plate sampling).
*
* AZ T-switch (R1): XAZ1 (TOP side) - MID - XAZ2 (OUT side); XAZ3 clamps MID to VCM when open.
* In hold the only device on TOP is XAZ1 with its gate at VSS: no TOP-side dummy, no PMOS, so no
* gate held high over TOP (gate tunnelling would droop TOP). With MID clamped to VCM, XAZ1 sees
* VDS = TOP - VCM (the buffer's offset, since TOP = VCM + Vos in hold), not the up to 0.25 V across
* XAZ2. XAZ1 is thick oxide (sg13_hv_nmos): TOP's leakage in hold is its off conductance at VDS ~ 0
* times the buffer's offset. A thin-oxide XAZ1 (1.5/0.13 um) passed 1.46 pA per mV of TOP - VCM at
* fast_hot (ff, 85 C, 1.32 V): 0.8 pA at the buffer's systematic -0.57 mV, 2.9 pA at 2 mV. The
* thick-oxide 1.5/0.45 um passes 0.014 pA per mV: 0.03 pA at 2 mV, 0.001 pA at 0 mV, for OUT at 0.10
* or 0.35 V. Its size is set by charge injection against the AZ loop, not by leakage: at a given Ron
* a thick-oxide device injects about six times the charge of a thin one, so it is narrow, and the
* series Ron at 0.10 V (where TOP always sits) is 5.1 kohm at slow_cold, 5.2 kohm at tt and 1.08 V,
* 3.8 kohm at tt (0.84, 0.78, 0.62 kohm with the thin 1.5 um): above the plan's 1 kohm budget,
* whose purpose, the AZ loop's stability, is met in the buffer instead. At the code ends a stiff
* bus (one tap switch to a reference pin) makes the 8 pF array an AC ground behind this Ron, a pole
* near 4 MHz; with the buffer's Cc at 13.5 pF the AZ loop keeps 61.9 deg at M = 0, fast_hot, and
* 61.6 deg at slow_cold (loop bench). A 2.25 um XAZ1 gave only 3.7 deg more at fast_hot, for about
* 1.5x the injection: it also loads OUT with more of the array. TOP settled to 10 uV in 1.0 us of the
* 1.5 us AZ phase with the earlier 9.8 pF Cc (0.75 us with the thin switch). TOP steps by
* -0.11 mV (-1 fC on 8 pF) at tt and 1.08 V when AZ opens (-0.09 mV slow_cold, -0.20 mV fast_hot;
* the thin 1.5 um gave -0.15/-0.13/-0.22 mV), so the output sits about +0.12 mV high at every code
* (budget 0.2 mV at tt).
* Break-before-make from the one AZ control, without a clock: XAZ1's gate (G1) falls first, XAZ2's
* (G2) falls only once G1 is below an n threshold, and the clamp's gate (G3) rises only after G2 is
* low; closing, G3 falls before G1 rises, and G2 rises after G1.
*
* Controls: each arrives from the sequencer through 1 kohm (the logic's driver) into a local input
* inverter on DVDD (n/p 0.5/1.0 um, about 3 fF on the line), then a second inverter drives the
* switch gates of that control, so every control gets its own edges.
*
.subckt gemsa_lsbsw BUSA BUSB OUT TOP VCM BT B0 B1 B2 B3 B4 SA0 SA1 SA2 SA3 SA4 SBT SB0 SB1 SB2
+ SB3 SB4 SOT SO0 SO1 SO2 SO3 SO4 AZ DVDD VSS
*
* ---------------- termination unit: BT to BUSB (SBT), BT to OUT (SOT) ----------------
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
*
* ---------------- C0 (1 unit): B0 to BUSA (SA0), BUSB (SB0), OUT (SO0) ----------------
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
*
* ---------------- C1 (2 units) ----------------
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
*
* ---------------- C2 (4 units) ----------------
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
*
* ---------------- C3 (8 units) ----------------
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
*
* ---------------- C4 (16 units) ----------------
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
*
* ---------------- AZ T-switch: TOP - XAZ1 - MID - XAZ2 - OUT, clamp XAZ3 MID - VCM ----------------
* Input inverter (AZB = not AZ), then AZ1 = AZ for the clamp's NOR.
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
* The switch devices.
XAZ1 TOP G1 MID VSS sg13_hv_nmos w=1.5u l=0.45u $ TOP side, thick oxide: 0.014 pA/mV off; narrow: injection ~ W vs Ron (PM)
XAZ2 MID G2 OUT VSS sg13_lv_nmos w=8u l=0.13u $ OUT side, about 0.1 kohm of the series Ron; its injection goes to MID and OUT only
XAZ3 MID G3 VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ clamp: holds MID at VCM in hold against XAZ2's leakage
.ends gemsa_lsbsw

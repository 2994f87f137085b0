* gemsa_array: GEMSA's unit array, the voltage-scaling MSB string and the charge-scaling LSB caps.
* A 32-unit rppd string from VREFL (tap 0) to VREFH (tap 32) gives taps T1..T31 at a pitch of
* (0.35 V - 0.10 V) / 32 = 7.8125 mV; a binary cap_cmim array (Cterm, C0..C4 = 1, 1, 2, 4, 8, 16
* units of 250 fF, Ctot = 32 units = 8 pF) with every top plate on TOP divides one tap step into
* 32 LSBs of 244.14 uV.
*
* String unit, rppd w=6u l=23u (b=0): 260 ohm/sq x 23/6.006 sq + 2 x 5.8 ohm heads = 1006 ohm at
* typical, 27 C (1096 ohm at res_wcs and -40 C, 916 ohm at res_bcs and 85 C); 32 units make
* 32.2 kohm, so 7.74 uA flows from VREFH to VREFL at typical (7.11 uA slow_cold, 8.50 uA fast_hot,
* with 50 ohm reference sources), from the references only. The kit's mismatch model
* (r3_cmc, resistors_mod_mismatch.lib) draws sheet resistance at 1.5 %um / sqrt(W L), width at
* 0.01 um^1.5 / sqrt(L) and length at 0.01 um^1.5 / sqrt(W); for 6.006 x 23 um:
*   sigma(R)/R = sqrt(0.1276^2 + 0.0347^2 + 0.0177^2) % = 0.133 % (budget 0.15 %; the plan's
*   5 x 20 um gives 0.159 %, over budget). Tap 16 then has sigma = 0.133 % x 7.8125 mV x sqrt(8)
*   = 29.5 uV = 0.12 LSB (Brownian bridge over 32 units), within the 0.45 LSB string INL budget.
* Mid-string Thevenin resistance 16k || 16k = 8 kohm; each unit's substrate pin to VSS. Every unit
* is its own instance (no m=) so that each draws its own mismatch.
*
* Capacitor unit, cap_cmim w=l=12.86u: 1.5 fF/um2 x 165.4 um2 + 40 aF/um x 51.4 um = 250.1 fF at
* cap_typ (275 fF at cap_wcs, 225 fF at cap_bcs, from the model's 1.1 and 0.9 area factors).
* The unit is set by noise, not matching: 8 pF gives kT/C = sqrt(k x 358 K / 8 pF) = 25 uV at
* 85 C, 0.10 LSB. The kit draws each unit at 1 % / sqrt(area in um2) = 0.078 % (budget 0.1 %);
* the worst binary weight C4/Ctot then errs by 0.078 % x sqrt(16 x 16 / 32) / 32 = 0.007 %,
* 0.002 LSB over a tap step. Each unit is its own instance (no m=) so that the 32 units draw
* their own mismatch; PLUS (top plate, TopMetal1) on TOP.
*
.subckt gemsa_array VREFL VREFH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TOP BT B0 B1 B2 B3 B4 VSS
*
* String: unit k from tap k to tap k+1; 6 x 23 um each: 1006 ohm, sigma 0.133 %
XR0 VREFL T1 VSS rppd w=6u l=23u b=0 $ unit 0: 6x23 um, 1 kohm, sigma 0.133 % (138 um2)
XR1 T1 T2 VSS rppd w=6u l=23u b=0 $ unit 1: same size as unit 0, own mismatch draw
XR2 T2 T3 VSS rppd w=6u l=23u b=0 $ unit 2: same size as unit 0, own mismatch draw
XR3 T3 T4 VSS rppd w=6u l=23u b=0 $ unit 3: same size as unit 0, own mismatch draw
XR4 T4 T5 VSS rppd w=6u l=23u b=0 $ unit 4: same size as unit 0, own mismatch draw
XR5 T5 T6 VSS rppd w=6u l=23u b=0 $ unit 5: same size as unit 0, own mismatch draw
XR6 T6 T7 VSS rppd w=6u l=23u b=0 $ unit 6: same size as unit 0, own mismatch draw
XR7 T7 T8 VSS rppd w=6u l=23u b=0 $ unit 7: same size as unit 0, own mismatch draw
XR8 T8 T9 VSS rppd w=6u l=23u b=0 $ unit 8: same size as unit 0, own mismatch draw
XR9 T9 T10 VSS rppd w=6u l=23u b=0 $ unit 9: same size as unit 0, own mismatch draw
XR10 T10 T11 VSS rppd w=6u l=23u b=0 $ unit 10: same size as unit 0, own mismatch draw
XR11 T11 T12 VSS rppd w=6u l=23u b=0 $ unit 11: same size as unit 0, own mismatch draw
XR12 T12 T13 VSS rppd w=6u l=23u b=0 $ unit 12: same size as unit 0, own mismatch draw
XR13 T13 T14 VSS rppd w=6u l=23u b=0 $ unit 13: same size as unit 0, own mismatch draw
XR14 T14 T15 VSS rppd w=6u l=23u b=0 $ unit 14: same size as unit 0, own mismatch draw
XR15 T15 T16 VSS rppd w=6u l=23u b=0 $ unit 15: same size as unit 0, own mismatch draw
XR16 T16 T17 VSS rppd w=6u l=23u b=0 $ unit 16: same size as unit 0, own mismatch draw
XR17 T17 T18 VSS rppd w=6u l=23u b=0 $ unit 17: same size as unit 0, own mismatch draw
XR18 T18 T19 VSS rppd w=6u l=23u b=0 $ unit 18: same size as unit 0, own mismatch draw
XR19 T19 T20 VSS rppd w=6u l=23u b=0 $ unit 19: same size as unit 0, own mismatch draw
XR20 T20 T21 VSS rppd w=6u l=23u b=0 $ unit 20: same size as unit 0, own mismatch draw
XR21 T21 T22 VSS rppd w=6u l=23u b=0 $ unit 21: same size as unit 0, own mismatch draw
XR22 T22 T23 VSS rppd w=6u l=23u b=0 $ unit 22: same size as unit 0, own mismatch draw
XR23 T23 T24 VSS rppd w=6u l=23u b=0 $ unit 23: same size as unit 0, own mismatch draw
XR24 T24 T25 VSS rppd w=6u l=23u b=0 $ unit 24: same size as unit 0, own mismatch draw
XR25 T25 T26 VSS rppd w=6u l=23u b=0 $ unit 25: same size as unit 0, own mismatch draw
XR26 T26 T27 VSS rppd w=6u l=23u b=0 $ unit 26: same size as unit 0, own mismatch draw
XR27 T27 T28 VSS rppd w=6u l=23u b=0 $ unit 27: same size as unit 0, own mismatch draw
XR28 T28 T29 VSS rppd w=6u l=23u b=0 $ unit 28: same size as unit 0, own mismatch draw
XR29 T29 T30 VSS rppd w=6u l=23u b=0 $ unit 29: same size as unit 0, own mismatch draw
XR30 T30 T31 VSS rppd w=6u l=23u b=0 $ unit 30: same size as unit 0, own mismatch draw
XR31 T31 VREFH VSS rppd w=6u l=23u b=0 $ unit 31: same size as unit 0, own mismatch draw
*
* Binary caps, top plate first (PLUS on TOP); 12.86 x 12.86 um each: 250 fF, sigma 0.078 %
XCT TOP BT cap_cmim w=12.86u l=12.86u $ Cterm: 1 unit, 250 fF; 8 pF total sets kT/C 25 uV at 85 C
XC0 TOP B0 cap_cmim w=12.86u l=12.86u $ C0: 1 unit, weight 1/32 of a tap step (1 LSB)
XC1A TOP B1 cap_cmim w=12.86u l=12.86u $ C1: unit 1 of 2, weight 2 LSB
XC1B TOP B1 cap_cmim w=12.86u l=12.86u $ C1: unit 2 of 2, own mismatch draw
XC2A TOP B2 cap_cmim w=12.86u l=12.86u $ C2: unit 1 of 4, weight 4 LSB
XC2B TOP B2 cap_cmim w=12.86u l=12.86u $ C2: unit 2 of 4, own mismatch draw
XC2C TOP B2 cap_cmim w=12.86u l=12.86u $ C2: unit 3 of 4, own mismatch draw
XC2D TOP B2 cap_cmim w=12.86u l=12.86u $ C2: unit 4 of 4, own mismatch draw
XC3A TOP B3 cap_cmim w=12.86u l=12.86u $ C3: unit 1 of 8, weight 8 LSB
XC3B TOP B3 cap_cmim w=12.86u l=12.86u $ C3: unit 2 of 8, own mismatch draw
XC3C TOP B3 cap_cmim w=12.86u l=12.86u $ C3: unit 3 of 8, own mismatch draw
XC3D TOP B3 cap_cmim w=12.86u l=12.86u $ C3: unit 4 of 8, own mismatch draw
XC3E TOP B3 cap_cmim w=12.86u l=12.86u $ C3: unit 5 of 8, own mismatch draw
XC3F TOP B3 cap_cmim w=12.86u l=12.86u $ C3: unit 6 of 8, own mismatch draw
XC3G TOP B3 cap_cmim w=12.86u l=12.86u $ C3: unit 7 of 8, own mismatch draw
XC3H TOP B3 cap_cmim w=12.86u l=12.86u $ C3: unit 8 of 8, own mismatch draw
XC4A TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 1 of 16, weight 16 LSB
XC4B TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 2 of 16, own mismatch draw
XC4C TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 3 of 16, own mismatch draw
XC4D TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 4 of 16, own mismatch draw
XC4E TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 5 of 16, own mismatch draw
XC4F TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 6 of 16, own mismatch draw
XC4G TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 7 of 16, own mismatch draw
XC4H TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 8 of 16, own mismatch draw
XC4I TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 9 of 16, own mismatch draw
XC4J TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 10 of 16, own mismatch draw
XC4K TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 11 of 16, own mismatch draw
XC4L TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 12 of 16, own mismatch draw
XC4M TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 13 of 16, own mismatch draw
XC4N TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 14 of 16, own mismatch draw
XC4O TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 15 of 16, own mismatch draw
XC4P TOP B4 cap_cmim w=12.86u l=12.86u $ C4: unit 16 of 16, own mismatch draw
.ends gemsa_array

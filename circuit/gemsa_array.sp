* gemsa_array: the 32-unit rppd string and the binary cap_cmim array
.subckt gemsa_array VREFL VREFH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TOP BT B0 B1 B2 B3 B4 VSS

* String, unit k from tap k to tap k+1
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

* Binary capacitors, PLUS on TOP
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

* gemsa_tapsel: one-hot NMOS tap selector onto BUSA and BUSB
.subckt gemsa_tapsel T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 BUSA BUSB DVDD VSS

* k = 0: T0 (VREFL) -> BUSB, T1 -> BUSA
XI0N S0B SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: small load on the 1 kohm line
XI0P S0B SEL0 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: 2x n for even edges
XD0N S0 S0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: drives the two 2/0.13 switch gates
XD0P S0 S0B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: 2x n for even edges
XB0 T0 S0 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch 2/0.13: Ron 2.1 kohm ss -40 C at 0.35 V
XA0 T1 S0 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 1: T1 -> BUSB, T2 -> BUSA
XI1N S1B SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI1P S1B SEL1 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD1N S1 S1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD1P S1 S1B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB1 T1 S1 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA1 T2 S1 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 2: T2 -> BUSB, T3 -> BUSA
XI2N S2B SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI2P S2B SEL2 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD2N S2 S2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD2P S2 S2B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB2 T2 S2 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA2 T3 S2 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 3: T3 -> BUSB, T4 -> BUSA
XI3N S3B SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI3P S3B SEL3 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD3N S3 S3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD3P S3 S3B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB3 T3 S3 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA3 T4 S3 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 4: T4 -> BUSB, T5 -> BUSA
XI4N S4B SEL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI4P S4B SEL4 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD4N S4 S4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD4P S4 S4B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB4 T4 S4 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA4 T5 S4 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 5: T5 -> BUSB, T6 -> BUSA
XI5N S5B SEL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI5P S5B SEL5 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD5N S5 S5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD5P S5 S5B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB5 T5 S5 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA5 T6 S5 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 6: T6 -> BUSB, T7 -> BUSA
XI6N S6B SEL6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI6P S6B SEL6 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD6N S6 S6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD6P S6 S6B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB6 T6 S6 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA6 T7 S6 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 7: T7 -> BUSB, T8 -> BUSA
XI7N S7B SEL7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI7P S7B SEL7 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD7N S7 S7B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD7P S7 S7B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB7 T7 S7 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA7 T8 S7 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 8: T8 -> BUSB, T9 -> BUSA
XI8N S8B SEL8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI8P S8B SEL8 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD8N S8 S8B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD8P S8 S8B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB8 T8 S8 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA8 T9 S8 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 9: T9 -> BUSB, T10 -> BUSA
XI9N S9B SEL9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI9P S9B SEL9 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD9N S9 S9B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD9P S9 S9B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB9 T9 S9 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA9 T10 S9 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 10: T10 -> BUSB, T11 -> BUSA
XI10N S10B SEL10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI10P S10B SEL10 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD10N S10 S10B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD10P S10 S10B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB10 T10 S10 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA10 T11 S10 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 11: T11 -> BUSB, T12 -> BUSA
XI11N S11B SEL11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI11P S11B SEL11 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD11N S11 S11B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD11P S11 S11B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB11 T11 S11 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA11 T12 S11 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 12: T12 -> BUSB, T13 -> BUSA
XI12N S12B SEL12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI12P S12B SEL12 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD12N S12 S12B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD12P S12 S12B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB12 T12 S12 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA12 T13 S12 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 13: T13 -> BUSB, T14 -> BUSA
XI13N S13B SEL13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI13P S13B SEL13 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD13N S13 S13B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD13P S13 S13B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB13 T13 S13 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA13 T14 S13 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 14: T14 -> BUSB, T15 -> BUSA
XI14N S14B SEL14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI14P S14B SEL14 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD14N S14 S14B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD14P S14 S14B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB14 T14 S14 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA14 T15 S14 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 15: T15 -> BUSB, T16 -> BUSA
XI15N S15B SEL15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI15P S15B SEL15 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD15N S15 S15B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD15P S15 S15B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB15 T15 S15 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA15 T16 S15 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 16: T16 -> BUSB, T17 -> BUSA
XI16N S16B SEL16 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI16P S16B SEL16 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD16N S16 S16B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD16P S16 S16B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB16 T16 S16 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA16 T17 S16 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 17: T17 -> BUSB, T18 -> BUSA
XI17N S17B SEL17 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI17P S17B SEL17 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD17N S17 S17B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD17P S17 S17B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB17 T17 S17 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA17 T18 S17 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 18: T18 -> BUSB, T19 -> BUSA
XI18N S18B SEL18 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI18P S18B SEL18 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD18N S18 S18B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD18P S18 S18B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB18 T18 S18 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA18 T19 S18 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 19: T19 -> BUSB, T20 -> BUSA
XI19N S19B SEL19 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI19P S19B SEL19 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD19N S19 S19B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD19P S19 S19B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB19 T19 S19 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA19 T20 S19 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 20: T20 -> BUSB, T21 -> BUSA
XI20N S20B SEL20 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI20P S20B SEL20 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD20N S20 S20B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD20P S20 S20B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB20 T20 S20 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA20 T21 S20 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 21: T21 -> BUSB, T22 -> BUSA
XI21N S21B SEL21 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI21P S21B SEL21 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD21N S21 S21B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD21P S21 S21B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB21 T21 S21 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA21 T22 S21 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 22: T22 -> BUSB, T23 -> BUSA
XI22N S22B SEL22 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI22P S22B SEL22 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD22N S22 S22B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD22P S22 S22B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB22 T22 S22 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA22 T23 S22 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 23: T23 -> BUSB, T24 -> BUSA
XI23N S23B SEL23 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI23P S23B SEL23 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD23N S23 S23B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD23P S23 S23B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB23 T23 S23 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA23 T24 S23 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 24: T24 -> BUSB, T25 -> BUSA
XI24N S24B SEL24 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI24P S24B SEL24 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD24N S24 S24B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD24P S24 S24B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB24 T24 S24 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA24 T25 S24 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 25: T25 -> BUSB, T26 -> BUSA
XI25N S25B SEL25 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI25P S25B SEL25 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD25N S25 S25B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD25P S25 S25B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB25 T25 S25 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA25 T26 S25 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 26: T26 -> BUSB, T27 -> BUSA
XI26N S26B SEL26 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI26P S26B SEL26 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD26N S26 S26B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD26P S26 S26B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB26 T26 S26 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA26 T27 S26 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 27: T27 -> BUSB, T28 -> BUSA
XI27N S27B SEL27 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI27P S27B SEL27 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD27N S27 S27B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD27P S27 S27B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB27 T27 S27 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA27 T28 S27 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 28: T28 -> BUSB, T29 -> BUSA
XI28N S28B SEL28 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI28P S28B SEL28 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD28N S28 S28B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD28P S28 S28B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB28 T28 S28 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA28 T29 S28 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 29: T29 -> BUSB, T30 -> BUSA
XI29N S29B SEL29 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI29P S29B SEL29 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD29N S29 S29B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD29P S29 S29B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB29 T29 S29 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA29 T30 S29 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 30: T30 -> BUSB, T31 -> BUSA
XI30N S30B SEL30 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI30P S30B SEL30 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD30N S30 S30B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD30P S30 S30B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB30 T30 S30 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA30 T31 S30 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
* k = 31: T31 -> BUSB, T32 (VREFH) -> BUSA
XI31N S31B SEL31 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input inverter n: as XI0N
XI31P S31B SEL31 DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ input inverter p: as XI0P
XD31N S31 S31B VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ gate driver n: as XD0N
XD31P S31 S31B DVDD DVDD sg13_lv_pmos w=1u l=0.13u $ gate driver p: as XD0P
XB31 T31 S31 BUSB VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
XA31 T32 S31 BUSA VSS sg13_lv_nmos w=2u l=0.13u $ tap switch: as XB0
.ends gemsa_tapsel

GEMSA tap switch record: on-resistance of the end taps' NMOS switches, alone and with a PMOS half
* Each bus is held at its tap's voltage and driven by 1 V of AC at 1 Hz, so Ron = -1 / Re(I) at Vds = 0. A DC drop
* won't do at the bottom tap, where the PMOS's junction leakage from its well outweighs its channel current.

.param vdd=1.2 dvdd=1.2 vrefl=0.10 vrefh=0.35

.include ../circuit/gemsa_tapsel.sp

VDVDD dvdd 0 {dvdd}

* Taps from a stiff string: T0 and T32 sit on the reference sources, the others within 8 ohm
VRL t0 0 {vrefl}
VRH t32 0 {vrefh}
R1 t0 t1 1
R2 t1 t2 1
R3 t2 t3 1
R4 t3 t4 1
R5 t4 t5 1
R6 t5 t6 1
R7 t6 t7 1
R8 t7 t8 1
R9 t8 t9 1
R10 t9 t10 1
R11 t10 t11 1
R12 t11 t12 1
R13 t12 t13 1
R14 t13 t14 1
R15 t14 t15 1
R16 t15 t16 1
R17 t16 t17 1
R18 t17 t18 1
R19 t18 t19 1
R20 t19 t20 1
R21 t20 t21 1
R22 t21 t22 1
R23 t22 t23 1
R24 t23 t24 1
R25 t24 t25 1
R26 t25 t26 1
R27 t26 t27 1
R28 t27 t28 1
R29 t28 t29 1
R30 t29 t30 1
R31 t30 t31 1
R32 t31 t32 1

* SEL31 high: XA31 joins T32 to BUSA
XTOP t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dvdd busa_top busb_top dvdd 0 gemsa_tapsel
VBA_TOP busa_top 0 {vrefh} ac 1

* The same with a PMOS half beside XA31, twice its width for the holes' lower mobility
XTOPTG t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dvdd busa_toptg busb_toptg dvdd 0 gemsa_tapsel
XPTOP t32 0 busa_toptg dvdd sg13_lv_pmos w=4u l=0.13u
VBA_TOPTG busa_toptg 0 {vrefh} ac 1

* SEL0 high: XB0 joins T0 to BUSB
XBOT t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dvdd 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 busa_bot busb_bot dvdd 0 gemsa_tapsel
VBB_BOT busb_bot 0 {vrefl} ac 1

XBOTTG t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dvdd 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 busa_bottg busb_bottg dvdd 0 gemsa_tapsel
XPBOT t0 0 busb_bottg dvdd sg13_lv_pmos w=4u l=0.13u
VBB_BOTTG busb_bottg 0 {vrefl} ac 1

* The PMOS halves alone
XPONLYTOP t32 0 bus_ptop dvdd sg13_lv_pmos w=4u l=0.13u
VB_PTOP bus_ptop 0 {vrefh} ac 1
XPONLYBOT t0 0 bus_pbot dvdd sg13_lv_pmos w=4u l=0.13u
VB_PBOT bus_pbot 0 {vrefl} ac 1

* Known answer: 2 kohm in place of a switch gives 2 kohm back
RCHECK t32 bus_check 2k
VB_CHECK bus_check 0 {vrefh} ac 1

.control
set num_threads=1
ac lin 1 1 1
let ron_top_ohm = -1 / real(i(vba_top))
let ron_top_tg_ohm = -1 / real(i(vba_toptg))
let ron_bottom_ohm = -1 / real(i(vbb_bot))
let ron_bottom_tg_ohm = -1 / real(i(vbb_bottg))
let ron_pmos_top_ohm = -1 / real(i(vb_ptop))
let ron_pmos_bottom_ohm = -1 / real(i(vb_pbot))
let ron_check_ohm = -1 / real(i(vb_check))
let tg_gain_top_pct = 100 * (ron_top_ohm / ron_top_tg_ohm - 1)
print ron_top_ohm ron_top_tg_ohm ron_bottom_ohm ron_bottom_tg_ohm
print ron_pmos_top_ohm ron_pmos_bottom_ohm tg_gain_top_pct ron_check_ohm
.endc
.end

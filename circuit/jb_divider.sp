.subckt jb_divider VOUT FB VSS
* fb = vout * 12/65, so the comparator's 1.2 V trip sits at vout = 6.50 V.
* each 100 kohm unit is long because every res_xhigh_po instance is slow to
* simulate. w = 1.2 keeps the string's substrate capacitance low, since the
* mim divider must swamp it. a unit of 68.9 um^2 gives 0.56 % mismatch
* (kit: 4.64 % um), so 0.44 % on the ratio at 3 sigma. every unit is its own
* instance and draws its own mismatch.

* upper string, 53 units, tap mid after unit 27
XRU1 VOUT NU1 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU2 NU1 NU2 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU3 NU2 NU3 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU4 NU3 NU4 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU5 NU4 NU5 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU6 NU5 NU6 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU7 NU6 NU7 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU8 NU7 NU8 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU9 NU8 NU9 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU10 NU9 NU10 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU11 NU10 NU11 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU12 NU11 NU12 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU13 NU12 NU13 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU14 NU13 NU14 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU15 NU14 NU15 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU16 NU15 NU16 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU17 NU16 NU17 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU18 NU17 NU18 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU19 NU18 NU19 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU20 NU19 NU20 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU21 NU20 NU21 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU22 NU21 NU22 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU23 NU22 NU23 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU24 NU23 NU24 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU25 NU24 NU25 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU26 NU25 NU26 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU27 NU26 MID VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU28 MID NU28 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU29 NU28 NU29 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU30 NU29 NU30 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU31 NU30 NU31 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU32 NU31 NU32 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU33 NU32 NU33 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU34 NU33 NU34 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU35 NU34 NU35 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU36 NU35 NU36 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU37 NU36 NU37 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU38 NU37 NU38 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU39 NU38 NU39 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU40 NU39 NU40 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU41 NU40 NU41 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU42 NU41 NU42 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU43 NU42 NU43 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU44 NU43 NU44 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU45 NU44 NU45 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU46 NU45 NU46 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU47 NU46 NU47 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU48 NU47 NU48 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU49 NU48 NU49 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU50 NU49 NU50 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU51 NU50 NU51 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU52 NU51 NU52 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRU53 NU52 FB VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42

* lower string, 12 units
XRL1 FB NL1 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL2 NL1 NL2 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL3 NL2 NL3 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL4 NL3 NL4 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL5 NL4 NL5 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL6 NL5 NL6 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL7 NL6 NL7 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL8 NL7 NL8 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL9 NL8 NL9 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL10 NL9 NL10 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL11 NL10 NL11 VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42
XRL12 NL11 VSS VSS sky130_fd_pr__res_xhigh_po w=1.2 l=57.42

* upper capacitor, two banks of 12 in series, 2 pF in all, so that neither
* bank sees more than 2.8 V. mid takes its dc level from the string's tap,
* within 1 % of the capacitive midpoint.
* bank vout to mid
XCA1 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA2 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA3 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA4 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA5 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA6 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA7 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA8 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA9 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA10 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA11 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCA12 VOUT MID sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
* bank mid to fb
XCB1 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB2 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB3 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB4 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB5 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB6 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB7 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB8 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB9 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB10 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB11 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCB12 MID FB sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76

* lower capacitor, 26.5 units for the 53/12 ratio less the comparator's input
* and the strings' own capacitance. xclt (1.37 units) is the trim, set on the
* 0.1 to 1 MHz plateau of benches/blocks/divider.sp at tt.
XCL1 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL3 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL4 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL5 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL6 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL7 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL8 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL9 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL10 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL11 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL12 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL13 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL14 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL15 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL16 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL17 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL18 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL19 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL20 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL21 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL22 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCL23 FB VSS sky130_fd_pr__cap_mim_m3_1 w=12.76 l=12.76
XCLT FB VSS sky130_fd_pr__cap_mim_m3_1 w=14.95 l=14.95
.ends jb_divider

.subckt rail_fcomp vdd vss x half phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 tie

* reference resistor
XRH vdd r0 vss rhigh w=0.5u l=42.5u b=0           ; 138k, 1/13.5 of the rppd part cancels its tc
XRP0 r0 r1 vss rppd w=0.5u l=458u b=0   ; 8 x 233k of rppd, 1.86M
XRP1 r1 r2 vss rppd w=0.5u l=458u b=0
XRP2 r2 r3 vss rppd w=0.5u l=458u b=0
XRP3 r3 r4 vss rppd w=0.5u l=458u b=0
XRP4 r4 r5 vss rppd w=0.5u l=458u b=0
XRP5 r5 r6 vss rppd w=0.5u l=458u b=0
XRP6 r6 r7 vss rppd w=0.5u l=458u b=0
XRP7 r7 inner vss rppd w=0.5u l=458u b=0

* averaging
* The array switches on the inner node, and x follows it through a low-pass that takes out most of
* the ripple. The filter resistor carries no dc current, so x averages what inner does.
XCI inner vss cap_cmim w=11u l=11u   ; 0.18p, small since all capacitance on both nodes slows the average
XRX inner x vss rhigh w=0.5u l=400u b=0   ; 1.3M
XCX x vss cap_cmim w=5.8u l=5.8u   ; 0.05p, with about 0.09p of the integrator's input

* half supply
* The lower arm is 18 % shorter, so half sits near 0.452 V_DD. The array takes its charge at the peak
* of the inner node's ripple, so at f = 1/(C_S R_REF) x averages about 4.8 % of V_DD below V_DD/2.
XRU0 vdd h1 vss rhigh w=0.5u l=463u b=0       ; 1.5M each, 34n at 0.4 V
XRU1 h1 h2 vss rhigh w=0.5u l=463u b=0
XRU2 h2 h3 vss rhigh w=0.5u l=463u b=0
XRU3 h3 half vss rhigh w=0.5u l=463u b=0
XRL0 half l1 vss rhigh w=0.5u l=381.3u b=0       ; 1.23M each
XRL1 l1 l2 vss rhigh w=0.5u l=381.3u b=0
XRL2 l2 l3 vss rhigh w=0.5u l=381.3u b=0
XRL3 l3 vss vss rhigh w=0.5u l=381.3u b=0
XCH half vss cap_cmim w=10u l=10u   ; matches the pole at x at tt

* tie during power-down
* The tie holds inner, and x with it through the filter resistor, so neither keeps an error.
XMT inner tie half vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* half A on phi1
XMXA inner phi1 busa vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; narrow, its gate kicks the small inner node
XMGA busa phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* fixed units
XCFA_0 busa vss cap_cmim w=1.85u l=1.85u   ; unit 5.43f with its perimeter
XCFA_1 busa vss cap_cmim w=1.85u l=1.85u
XCFA_2 busa vss cap_cmim w=1.85u l=1.85u
XCFA_3 busa vss cap_cmim w=1.85u l=1.85u
XCFA_4 busa vss cap_cmim w=1.85u l=1.85u
XCFA_5 busa vss cap_cmim w=1.85u l=1.85u
XCFA_6 busa vss cap_cmim w=1.85u l=1.85u
XCFA_7 busa vss cap_cmim w=1.85u l=1.85u
XCFA_8 busa vss cap_cmim w=1.85u l=1.85u
XCFA_9 busa vss cap_cmim w=1.85u l=1.85u
XCFA_10 busa vss cap_cmim w=1.85u l=1.85u
XCFA_11 busa vss cap_cmim w=1.85u l=1.85u
XCFA_12 busa vss cap_cmim w=1.85u l=1.85u
XCFA_13 busa vss cap_cmim w=1.85u l=1.85u
XCFA_14 busa vss cap_cmim w=1.85u l=1.85u
XCFA_15 busa vss cap_cmim w=1.85u l=1.85u
XCFA_16 busa vss cap_cmim w=1.85u l=1.85u
XCFA_17 busa vss cap_cmim w=1.85u l=1.85u
XCFA_18 busa vss cap_cmim w=1.85u l=1.85u
XCFA_19 busa vss cap_cmim w=1.85u l=1.85u
XCFA_20 busa vss cap_cmim w=1.85u l=1.85u
XCFA_21 busa vss cap_cmim w=1.85u l=1.85u
XCFA_22 busa vss cap_cmim w=1.85u l=1.85u
XCFA_23 busa vss cap_cmim w=1.85u l=1.85u
XCFA_24 busa vss cap_cmim w=1.85u l=1.85u
XCFA_25 busa vss cap_cmim w=1.85u l=1.85u
XCFA_26 busa vss cap_cmim w=1.85u l=1.85u
XCFA_27 busa vss cap_cmim w=1.85u l=1.85u
XCFA_28 busa vss cap_cmim w=1.85u l=1.85u
XCFA_29 busa vss cap_cmim w=1.85u l=1.85u
XCFA_30 busa vss cap_cmim w=1.85u l=1.85u
XCFA_31 busa vss cap_cmim w=1.85u l=1.85u
XCFA_T busa vss cap_cmim w=1.91u l=1.91u   ; sets 1.00 MHz at code 25 at tt

* code bits
* A selected bit carries the channel and junctions of its switches, about 0.45f a half. Its last
* unit is that much smaller, so that the step from code 31 to 32 stays one LSB.

* bit 5
XMS5A busa sel5 s5a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; small, a selected bit carries its channel and junctions
XMH5A s5a selb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC5A_0 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_1 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_2 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_3 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_4 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_5 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_6 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_7 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_8 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_9 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_10 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_11 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_12 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_13 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_14 s5a vss cap_cmim w=1.85u l=1.85u
XC5A_15 s5a vss cap_cmim w=1.77u l=1.77u   ; one unit less the 0.45f of its switches

* bit 4
XMS4A busa sel4 s4a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH4A s4a selb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC4A_0 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_1 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_2 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_3 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_4 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_5 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_6 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_7 s4a vss cap_cmim w=1.77u l=1.77u

* bit 3
XMS3A busa sel3 s3a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH3A s3a selb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC3A_0 s3a vss cap_cmim w=1.85u l=1.85u
XC3A_1 s3a vss cap_cmim w=1.85u l=1.85u
XC3A_2 s3a vss cap_cmim w=1.85u l=1.85u
XC3A_3 s3a vss cap_cmim w=1.77u l=1.77u

* bit 2
XMS2A busa sel2 s2a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH2A s2a selb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC2A_0 s2a vss cap_cmim w=1.85u l=1.85u
XC2A_1 s2a vss cap_cmim w=1.77u l=1.77u

* bit 1
XMS1A busa sel1 s1a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH1A s1a selb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC1A_0 s1a vss cap_cmim w=1.77u l=1.77u

* bit 0
XMS0A busa sel0 s0a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH0A s0a selb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC0A_0 s0a vss cap_cmim w=1.18u l=1.18u   ; half unit less the 0.45f of its switches

* half B on phi2
XMXB inner phi2 busb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMGB busb phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* fixed units
XCFB_0 busb vss cap_cmim w=1.85u l=1.85u
XCFB_1 busb vss cap_cmim w=1.85u l=1.85u
XCFB_2 busb vss cap_cmim w=1.85u l=1.85u
XCFB_3 busb vss cap_cmim w=1.85u l=1.85u
XCFB_4 busb vss cap_cmim w=1.85u l=1.85u
XCFB_5 busb vss cap_cmim w=1.85u l=1.85u
XCFB_6 busb vss cap_cmim w=1.85u l=1.85u
XCFB_7 busb vss cap_cmim w=1.85u l=1.85u
XCFB_8 busb vss cap_cmim w=1.85u l=1.85u
XCFB_9 busb vss cap_cmim w=1.85u l=1.85u
XCFB_10 busb vss cap_cmim w=1.85u l=1.85u
XCFB_11 busb vss cap_cmim w=1.85u l=1.85u
XCFB_12 busb vss cap_cmim w=1.85u l=1.85u
XCFB_13 busb vss cap_cmim w=1.85u l=1.85u
XCFB_14 busb vss cap_cmim w=1.85u l=1.85u
XCFB_15 busb vss cap_cmim w=1.85u l=1.85u
XCFB_16 busb vss cap_cmim w=1.85u l=1.85u
XCFB_17 busb vss cap_cmim w=1.85u l=1.85u
XCFB_18 busb vss cap_cmim w=1.85u l=1.85u
XCFB_19 busb vss cap_cmim w=1.85u l=1.85u
XCFB_20 busb vss cap_cmim w=1.85u l=1.85u
XCFB_21 busb vss cap_cmim w=1.85u l=1.85u
XCFB_22 busb vss cap_cmim w=1.85u l=1.85u
XCFB_23 busb vss cap_cmim w=1.85u l=1.85u
XCFB_24 busb vss cap_cmim w=1.85u l=1.85u
XCFB_25 busb vss cap_cmim w=1.85u l=1.85u
XCFB_26 busb vss cap_cmim w=1.85u l=1.85u
XCFB_27 busb vss cap_cmim w=1.85u l=1.85u
XCFB_28 busb vss cap_cmim w=1.85u l=1.85u
XCFB_29 busb vss cap_cmim w=1.85u l=1.85u
XCFB_30 busb vss cap_cmim w=1.85u l=1.85u
XCFB_31 busb vss cap_cmim w=1.85u l=1.85u
XCFB_T busb vss cap_cmim w=1.91u l=1.91u

* bit 5
XMS5B busb sel5 s5b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH5B s5b selb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC5B_0 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_1 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_2 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_3 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_4 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_5 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_6 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_7 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_8 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_9 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_10 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_11 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_12 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_13 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_14 s5b vss cap_cmim w=1.85u l=1.85u
XC5B_15 s5b vss cap_cmim w=1.77u l=1.77u

* bit 4
XMS4B busb sel4 s4b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH4B s4b selb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC4B_0 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_1 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_2 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_3 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_4 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_5 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_6 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_7 s4b vss cap_cmim w=1.77u l=1.77u

* bit 3
XMS3B busb sel3 s3b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH3B s3b selb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC3B_0 s3b vss cap_cmim w=1.85u l=1.85u
XC3B_1 s3b vss cap_cmim w=1.85u l=1.85u
XC3B_2 s3b vss cap_cmim w=1.85u l=1.85u
XC3B_3 s3b vss cap_cmim w=1.77u l=1.77u

* bit 2
XMS2B busb sel2 s2b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH2B s2b selb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC2B_0 s2b vss cap_cmim w=1.85u l=1.85u
XC2B_1 s2b vss cap_cmim w=1.77u l=1.77u

* bit 1
XMS1B busb sel1 s1b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH1B s1b selb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC1B_0 s1b vss cap_cmim w=1.77u l=1.77u

* bit 0
XMS0B busb sel0 s0b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMH0B s0b selb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XC0B_0 s0b vss cap_cmim w=1.18u l=1.18u

.ends rail_fcomp

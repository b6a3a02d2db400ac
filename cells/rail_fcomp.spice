.subckt rail_fcomp vdd vss x half phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5

* reference resistor
XRH vdd r0 vss rhigh w=0.5u l=42.5u b=0           ; 138k, 1/13.5 of the rppd part cancels its tc
XRP0 r0 r1 vss rppd w=0.5u l=458u b=0   ; 8 x 233k of rppd, 1.86M
XRP1 r1 r2 vss rppd w=0.5u l=458u b=0
XRP2 r2 r3 vss rppd w=0.5u l=458u b=0
XRP3 r3 r4 vss rppd w=0.5u l=458u b=0
XRP4 r4 r5 vss rppd w=0.5u l=458u b=0
XRP5 r5 r6 vss rppd w=0.5u l=458u b=0
XRP6 r6 r7 vss rppd w=0.5u l=458u b=0
XRP7 r7 x vss rppd w=0.5u l=458u b=0

* averaging
XCX x vss cap_cmim w=40.8u l=40.8u                 ; 2.5p with 1M at x puts the pole near 64k

* half supply
XRU0 vdd h1 vss rhigh w=0.5u l=463u b=0       ; 4 x 1.5M a side, 33n at 0.4 V
XRU1 h1 h2 vss rhigh w=0.5u l=463u b=0
XRU2 h2 h3 vss rhigh w=0.5u l=463u b=0
XRU3 h3 half vss rhigh w=0.5u l=463u b=0
XRL0 half l1 vss rhigh w=0.5u l=463u b=0
XRL1 l1 l2 vss rhigh w=0.5u l=463u b=0
XRL2 l2 l3 vss rhigh w=0.5u l=463u b=0
XRL3 l3 vss vss rhigh w=0.5u l=463u b=0
XCH half vss cap_cmim w=23.1u l=23.1u              ; 0.83p at 3M matches the time constant at x

* fixed part, halves in antiphase
* 62 units, not 68: switch junctions and wiring add about 6 % at x
XMXFA x phi1 sfa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; settles 0.2p in ns, little charge injection
XMGFA sfa phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCFA_0 sfa vss cap_cmim w=1.85u l=1.85u    ; unit 5.43f with its perimeter
XCFA_1 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_2 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_3 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_4 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_5 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_6 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_7 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_8 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_9 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_10 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_11 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_12 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_13 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_14 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_15 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_16 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_17 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_18 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_19 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_20 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_21 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_22 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_23 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_24 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_25 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_26 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_27 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_28 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_29 sfa vss cap_cmim w=1.85u l=1.85u
XCFA_30 sfa vss cap_cmim w=1.85u l=1.85u
XMXFB x phi2 sfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMGFB sfb phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCFB_0 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_1 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_2 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_3 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_4 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_5 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_6 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_7 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_8 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_9 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_10 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_11 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_12 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_13 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_14 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_15 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_16 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_17 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_18 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_19 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_20 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_21 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_22 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_23 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_24 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_25 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_26 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_27 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_28 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_29 sfb vss cap_cmim w=1.85u l=1.85u
XCFB_30 sfb vss cap_cmim w=1.85u l=1.85u

* code bits
* The select switch sits between the phase switch and the cap, so its own node stays at x and
* draws no charge. An unselected half is held at ground by its hold switch.

* bit 5
XMX5A x phi1 m5a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS5A m5a sel5 s5a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG5A s5a phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH5A s5a selb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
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
XC5A_15 s5a vss cap_cmim w=1.85u l=1.85u
XMX5B x phi2 m5b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS5B m5b sel5 s5b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG5B s5b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH5B s5b selb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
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
XC5B_15 s5b vss cap_cmim w=1.85u l=1.85u

* bit 4
XMX4A x phi1 m4a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS4A m4a sel4 s4a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG4A s4a phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH4A s4a selb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC4A_0 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_1 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_2 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_3 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_4 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_5 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_6 s4a vss cap_cmim w=1.85u l=1.85u
XC4A_7 s4a vss cap_cmim w=1.85u l=1.85u
XMX4B x phi2 m4b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS4B m4b sel4 s4b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG4B s4b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH4B s4b selb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC4B_0 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_1 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_2 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_3 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_4 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_5 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_6 s4b vss cap_cmim w=1.85u l=1.85u
XC4B_7 s4b vss cap_cmim w=1.85u l=1.85u

* bit 3
XMX3A x phi1 m3a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS3A m3a sel3 s3a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG3A s3a phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH3A s3a selb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC3A_0 s3a vss cap_cmim w=1.85u l=1.85u
XC3A_1 s3a vss cap_cmim w=1.85u l=1.85u
XC3A_2 s3a vss cap_cmim w=1.85u l=1.85u
XC3A_3 s3a vss cap_cmim w=1.85u l=1.85u
XMX3B x phi2 m3b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS3B m3b sel3 s3b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG3B s3b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH3B s3b selb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC3B_0 s3b vss cap_cmim w=1.85u l=1.85u
XC3B_1 s3b vss cap_cmim w=1.85u l=1.85u
XC3B_2 s3b vss cap_cmim w=1.85u l=1.85u
XC3B_3 s3b vss cap_cmim w=1.85u l=1.85u

* bit 2
XMX2A x phi1 m2a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS2A m2a sel2 s2a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG2A s2a phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH2A s2a selb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC2A_0 s2a vss cap_cmim w=1.85u l=1.85u
XC2A_1 s2a vss cap_cmim w=1.85u l=1.85u
XMX2B x phi2 m2b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS2B m2b sel2 s2b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG2B s2b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH2B s2b selb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC2B_0 s2b vss cap_cmim w=1.85u l=1.85u
XC2B_1 s2b vss cap_cmim w=1.85u l=1.85u

* bit 1
XMX1A x phi1 m1a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS1A m1a sel1 s1a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG1A s1a phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH1A s1a selb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC1A_0 s1a vss cap_cmim w=1.85u l=1.85u
XMX1B x phi2 m1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS1B m1b sel1 s1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG1B s1b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH1B s1b selb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC1B_0 s1b vss cap_cmim w=1.85u l=1.85u

* bit 0
XMX0A x phi1 m0a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS0A m0a sel0 s0a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG0A s0a phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH0A s0a selb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC0A_0 s0a vss cap_cmim w=1.3u l=1.3u      ; half unit, 2.74f
XMX0B x phi2 m0b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS0B m0b sel0 s0b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG0B s0b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH0B s0b selb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC0B_0 s0b vss cap_cmim w=1.3u l=1.3u

.ends rail_fcomp

* junction areas: as=ad=w*0.29u, ps=pd=2*(w+0.29u)

.subckt rail_phase vpin vss clk_ro en code0 code1 code2 code3 code4 code5 phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 tie

* enable, and the tie of x to half
XMNT tie en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPT tie en vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u

* phase 1, nand3 of clk_ro, en and phi2 inverted
XMA1 n1 clk_ro a1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMA2 a1 en a2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMA3 a2 phi2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMA4 n1 clk_ro vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMA5 n1 en vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMA6 n1 phi2_b vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMA7 phi1 n1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMA8 phi1 n1 vpin vpin sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u

* phase 2, nor3 of clk_ro, phi1 and tie
XMB1 b1 clk_ro vpin vpin sg13_lv_pmos w=0.45u l=0.5u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u   ; long stack delays phi2 after phi1 falls
XMB2 b2 tie b1 vpin sg13_lv_pmos w=0.45u l=0.5u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMB3 raw2 phi1 b2 vpin sg13_lv_pmos w=0.45u l=0.5u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMB4 raw2 clk_ro vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMB5 raw2 tie vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMB6 raw2 phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMB7 raw2_b raw2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMB8 raw2_b raw2 vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMB9 phi2 raw2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMB10 phi2 raw2_b vpin vpin sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u

* phi2 returned to phase 1
XMB11 phi2_b phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMB12 phi2_b phi2 vpin vpin sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; long, delays phi1 after phi2 falls

* hold selects, nand2 of code and en
* The six gates share one foot. Their outputs change only with the code or en, never with the clock.
XMF foot en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u   ; selb falls at en as fast as a phase rises
XMH0 selb0 code0 foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMC0 selb0 code0 vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XME0 selb0 en vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMH1 selb1 code1 foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMC1 selb1 code1 vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XME1 selb1 en vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMH2 selb2 code2 foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMC2 selb2 code2 vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XME2 selb2 en vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMH3 selb3 code3 foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMC3 selb3 code3 vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XME3 selb3 en vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMH4 selb4 code4 foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMC4 selb4 code4 vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XME4 selb4 en vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMH5 selb5 code5 foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMC5 selb5 code5 vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XME5 selb5 en vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u

* selects
* sel_k is code_k itself. A disabled bit is still grounded, because its hold switch is on and
* both phases are low. The links stand for the wire between the two ports, since a netlist cannot
* join two ports directly.
XRS0 code0 sel0 vss rppd w=0.5u l=0.5u b=0
XRS1 code1 sel1 vss rppd w=0.5u l=0.5u b=0
XRS2 code2 sel2 vss rppd w=0.5u l=0.5u b=0
XRS3 code3 sel3 vss rppd w=0.5u l=0.5u b=0
XRS4 code4 sel4 vss rppd w=0.5u l=0.5u b=0
XRS5 code5 sel5 vss rppd w=0.5u l=0.5u b=0
.ends rail_phase

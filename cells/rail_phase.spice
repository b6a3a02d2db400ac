* junction areas: as=ad=w*0.29u, ps=pd=2*(w+0.29u)

.subckt rail_phase_inv a y vpin vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP y a vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
.ends rail_phase_inv

.subckt rail_phase_inv_slow a y vpin vss
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMP y a vpin vpin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends rail_phase_inv_slow

.subckt rail_phase_nand2 a b y vpin vss
XMN1 y a mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN2 mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP1 y a vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMP2 y b vpin vpin sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
.ends rail_phase_nand2

.subckt rail_phase_nor2 a b y vpin vss
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP1 mid a vpin vpin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP2 y b mid vpin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends rail_phase_nor2

.subckt rail_phase vpin vss clk_ro en code0 code1 code2 code3 code4 code5 phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5
* clock input
* A small long inverter takes the slow edges of clk_ro, so the crowbar current stays low.
XIN clk_ro clk_b vpin vss rail_phase_inv_slow
XCK clk_b clk vpin vss rail_phase_inv

* non-overlap
XNOR1 clk_b late2 raw1 vpin vss rail_phase_nor2
XNOR2 clk late1 raw2 vpin vss rail_phase_nor2

* gap delay
* Three short rc stages set the gap. Each settles well within a 30 MHz phase, where one long
* rc would filter the pulse away and let the phases overlap. The slow inverters limit the
* crowbar current on the rc edges.
XDA1 raw1 del1_a vpin vss rail_phase_inv
XRA1 del1_a del1_b vss rhigh w=0.5u l=60u b=0   ; about 1.2 ns with the cap and its own capacitance
XCA1 del1_b vss cap_cmim w=1.5u l=1.5u
XDB1 del1_b del1_c vpin vss rail_phase_inv_slow
XRB1 del1_c del1_d vss rhigh w=0.5u l=60u b=0
XCB1 del1_d vss cap_cmim w=1.5u l=1.5u
XDC1 del1_d del1_e vpin vss rail_phase_inv_slow
XRC1 del1_e del1_f vss rhigh w=0.5u l=60u b=0
XCC1 del1_f vss cap_cmim w=1.5u l=1.5u
XDD1 del1_f late1 vpin vss rail_phase_inv_slow

XDA2 raw2 del2_a vpin vss rail_phase_inv
XRA2 del2_a del2_b vss rhigh w=0.5u l=60u b=0   ; about 1.2 ns with the cap and its own capacitance
XCA2 del2_b vss cap_cmim w=1.5u l=1.5u
XDB2 del2_b del2_c vpin vss rail_phase_inv_slow
XRB2 del2_c del2_d vss rhigh w=0.5u l=60u b=0
XCB2 del2_d vss cap_cmim w=1.5u l=1.5u
XDC2 del2_d del2_e vpin vss rail_phase_inv_slow
XRC2 del2_e del2_f vss rhigh w=0.5u l=60u b=0
XCC2 del2_f vss cap_cmim w=1.5u l=1.5u
XDD2 del2_f late2 vpin vss rail_phase_inv_slow

* phase drivers
XB1 raw1 phi1_b vpin vss rail_phase_inv
XB2 raw2 phi2_b vpin vss rail_phase_inv
XEN en en_b vpin vss rail_phase_inv
XF1 phi1_b en_b phi1 vpin vss rail_phase_nor2
XF2 phi2_b en_b phi2 vpin vss rail_phase_nor2

* bit select, held off while en is low
XS0 code0 en selb0 vpin vss rail_phase_nand2
XT0 selb0 sel0 vpin vss rail_phase_inv
XS1 code1 en selb1 vpin vss rail_phase_nand2
XT1 selb1 sel1 vpin vss rail_phase_inv
XS2 code2 en selb2 vpin vss rail_phase_nand2
XT2 selb2 sel2 vpin vss rail_phase_inv
XS3 code3 en selb3 vpin vss rail_phase_nand2
XT3 selb3 sel3 vpin vss rail_phase_inv
XS4 code4 en selb4 vpin vss rail_phase_nand2
XT4 selb4 sel4 vpin vss rail_phase_inv
XS5 code5 en selb5 vpin vss rail_phase_nand2
XT5 selb5 sel5 vpin vss rail_phase_inv
.ends rail_phase

.subckt rail_pass vbat vss vctr vdd ibn_pass

* standing current
XMB ibn_pass ibn_pass vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; long for output resistance
XMS mirror ibn_pass vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 x 50n, the 3 n U_T / R_d point

* gm cell
XMG mirror vctr deg vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; weak inversion at 0.5u, gm R_d near 2.5
XRD deg vss vss rppd w=0.5u l=393u b=0                                                  ; 200k, 0.3 V at 1.5u

* mirror and pass device
XMD mirror mirror vbat vbat sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP vdd mirror vbat vbat sg13_hv_pmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118u pd=108u  ; N = 100, 2.5u/um at the 250u limit keeps gate C near 0.15p

* vctr clamp
XMC1 vctr vctr clamp1 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; three diodes: two leaked nA at 0.7 V at fast_hot
XMC2 clamp1 clamp1 clamp2 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3 clamp2 clamp2 vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling
XCL0 vdd vss cap_cmim w=129u l=129u     ; 4 x 25p
XCL1 vdd vss cap_cmim w=129u l=129u
XCL2 vdd vss cap_cmim w=129u l=129u
XCL3 vdd vss cap_cmim w=129u l=129u

.ends rail_pass

* regulator with its loop opened at x, for the loop-gain bench
.subckt rail_open vbat vpin vss vdd en code0 code1 code2 code3 code4 code5 clk_ro x_comp x_integ

* bias and enable
Xbias vbat vss en vpin ibn ibp ibn_pass en_bat rail_bias

* replica ring
Xring vdd vpin vss en clk_ro held rail_ring

* phases
Xphase vpin vss clk_ro en code0 code1 code2 code3 code4 code5 phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 tie
+ rail_phase

* frequency comparator
Xfcomp vdd vss x_comp half phi1 phi2
+ sel0 sel1 sel2 sel3 sel4 sel5 selb0 selb1 selb2 selb3 selb4 selb5 tie
+ rail_fcomp

* error integrator
Xinteg vbat vss x_integ half vdd ibn ibp ibn_pass en_bat vctr held rail_integ

* pass stage
Xpass vbat vss vctr vdd ibn_pass rail_pass

* wire estimates
Cphi1 phi1 vss 10f     ; across the capacitor array
Cphi2 phi2 vss 10f
Cvctr vctr vss 5f
Cx x_comp vss 5f
Chalf half vss 5f

.ends rail_open

.subckt rail vbat vpin vss vdd en code0 code1 code2 code3 code4 code5 clk_ro
Xloop vbat vpin vss vdd en code0 code1 code2 code3 code4 code5 clk_ro x x rail_open
.ends rail

.subckt rail_integ vbat vss x half vdd ibn ibp en_bat vctr
* junction areas: as=ad=w*0.29u, ps=pd=2*(w+0.29u) a finger

* enable
XMEP enb en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMEN enb en_bat vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMQP ibn en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMQN ibp enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMQV vctr enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output hold after enable
* vctr stays low for about 5 us after en_bat rises, until the bias lines have settled; a bias
* start-up transient on ibn would otherwise pull vctr up through the output load.
XRDL en_bat dly vss rhigh w=0.5u l=1540u b=0        ; 5M
XCDL dly vss cap_cmim w=26u l=26u                     ; 1p
XMHP holdb dly vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHN holdb dly vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHV vctr holdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* ready latch
* The boost detectors read a starved first stage as a large error, so vctr is held low from
* enable until both have gone idle once; the latch then keeps it released until en_bat falls.
XMIP1 idle_a cup vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMIP2 idle cdn idle_a vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMIN1 idle cup vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMIN2 idle cdn vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRP1 ready_a enb vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRP2 ready readyb ready_a vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRN1 ready enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRN2 ready readyb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSP1 readyb_a idle vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSP2 readyb ready readyb_a vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSN1 readyb idle vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSN2 readyb ready vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHR vctr readyb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bias
XMPB ibn ibn vbat vbat sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMNB ibp ibp vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* input pair
XMT tail ibn vbat vbat sg13_hv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; 25 nA a side
XRX tail sx vss rhigh w=0.5u l=24.8u b=9 ; 750k, g_m R near 0.35
XRH tail sh vss rhigh w=0.5u l=24.8u b=9
XM1 dx x sx vbat sg13_hv_pmos w=16u l=10u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u   ; 160 um2 for offset; well on vbat, a well on the tail took tens of us to charge
XM2 dh half sh vbat sg13_hv_pmos w=16u l=10u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* mirrors, divided by 50
* The outputs stay short: a long channel at 0.5 nA adds tens of degrees of lag at 15 kHz.
XM3 dx dx vss vss sg13_hv_nmos w=16u l=16u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XM4 dh dh vss vss sg13_hv_nmos w=16u l=16u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XM5 px dx vss vss sg13_hv_nmos w=16u l=16u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XM6 n1 dh vss vss sg13_hv_nmos w=1u l=50u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 1/50
XM7 px px vbat vbat sg13_hv_pmos w=5u l=3u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XM8 n1 px vbat vbat sg13_hv_pmos w=1u l=39u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 1/50

* second stage and compensation
XM9 vctr n1 vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM10 vctr ibn vbat vbat sg13_hv_pmos w=12u l=4u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u   ; 150 nA
XRC n1 m vss rhigh w=0.5u l=73.8u b=9 ; 2.2 Meg
XCC m vctr cap_cmim w=93u l=93u ; 13 pF

* slew boost detectors
* cup rises once I_x falls below 10 nA (x above half by about 80 mV); cdn likewise for I_h.
* 5 nA moves their nodes in about 2 us, so the boost stops before vctr overshoots the band.
XMCU cup dx vss vss sg13_hv_nmos w=8u l=16u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMRU cup ibn vbat vbat sg13_hv_pmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMCD cdn dh vss vss sg13_hv_nmos w=8u l=16u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMRD cdn ibn vbat vbat sg13_hv_pmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* slew boost up
* The class-A second stage cannot source the boost current, so the boost also feeds vctr,
* half as much again as it draws from m.
XMSU1 m cup u1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBU1 u1 ibp vss vss sg13_hv_nmos w=1u l=4u ng=1 m=24 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 1.2 uA
XMSU2 pu cup u2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBU2 u2 ibp vss vss sg13_hv_nmos w=1u l=4u ng=1 m=24 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPU pu pu vbat vbat sg13_hv_pmos w=4u l=1u ng=1 m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMPO vctr pu vbat vbat sg13_hv_pmos w=4u l=1u ng=1 m=3 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* slew boost down
XMSD pd cdn d1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBD d1 ibp vss vss sg13_hv_nmos w=1u l=4u ng=1 m=24 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPD pd pd vbat vbat sg13_hv_pmos w=4u l=1u ng=1 m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMPM m pd vbat vbat sg13_hv_pmos w=4u l=1u ng=1 m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* vdd low detector
* The pair splits evenly at vdd = n U_T ln 100, about 0.2 V; su is high below it.
XMTS ts ibn vbat vbat sg13_hv_pmos w=1u l=12u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 4 nA
XMSG sg vss ts ts sg13_hv_pmos w=0.5u l=25u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSV vss vdd ts ts sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; W/L 100 times XMSG
XMSC sg ibp vss vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; 2 nA
XMS1 su sg vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMS1L su ibn vbat vbat sg13_hv_pmos w=0.5u l=12u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* start-up
XMSS m su s1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBS s1 ibp vss vss sg13_hv_nmos w=1u l=4u ng=1 m=6 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 300 nA, about 23 mV/us on vctr

* vdd clamp
XMKT ct ibp vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; 5 nA
XMKA cl vdd ct vss sg13_hv_nmos w=0.5u l=120u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; strong inversion
XMKB cm ibp ct vss sg13_hv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u   ; weak inversion against XMKA, so the clamp trips about 0.3 V above ibp
XMKM cm cm vbat vbat sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMKO cl cm vbat vbat sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMKP cd cl vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; about 1 uA once cl has fallen
XMKD cd cd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMKV vctr cd vss vss sg13_hv_nmos w=1u l=1u ng=1 m=10 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends rail_integ

.subckt rail_integ vbat vss x half vdd ibn ibp ibn_pass en_bat vctr
* junction areas: as=ad=w*0.29u, ps=pd=2*(w+0.29u) a finger

* enable
XMEP enb en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMEN enb en_bat vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMQP ibn en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMQN ibp enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMQV vctr enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bias
XMPB ibn ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=5 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 10 nA a unit
XMNB ibp ibp vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* input pair
* Each side is ten units on one degenerated source. One x unit sources into n1 directly and
* one half unit feeds the mirror, so g_m1 is a tenth of the pair's and the x path has no
* mirror pole. Two half units feed the x detector; the rest return to vss.
XMT tail ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRX tail sx vss rhigh w=0.5u l=131u b=9   ; 3.9 Meg
XRH tail sh vss rhigh w=0.5u l=131u b=9
XM1 vss x sx vbat sg13_hv_pmos w=2u l=5u ng=1 m=9 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM1O n1 x sx vbat sg13_hv_pmos w=2u l=5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM2 vss half sh vbat sg13_hv_pmos w=2u l=5u ng=1 m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM2O dh half sh vbat sg13_hv_pmos w=2u l=5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM2D xh half sh vbat sg13_hv_pmos w=2u l=5u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* mirror
* Both sides cascoded from n1, so XM4 and XM6 see the same drain voltage whatever the rest
* point of the second stage.
XM4C dh n1 c4 vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM4 c4 dh vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM6C n1 n1 c6 vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM6 c6 dh vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* second stage
* A copy of the pass stage's gm cell at 0.4 of its width and standing current, so its input
* rests at the gm cell's standing point; tied as a diode, it is the pre-bias replica.
XM9 vctr n1 s9 vss sg13_hv_nmos w=1.6u l=1u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
XR9 s9 vss vss rppd w=0.5u l=982u b=0   ; 500k
XM10 vctr ibn_pass vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 200 nA

* compensation
XRC n1 m vss rhigh w=0.5u l=157.4u b=9  ; 4.67 Meg, 3.78 Meg net of the second stage's 1/g_m: zero at 7 kHz
XCC m vctr cap_cmim w=63.2u l=63.2u      ; 6 pF

* pre-bias
* t follows enb through 7.2 us and is kicked high when vdd falls through the detector;
* while t is high, XMPR and XMPN short C_c, so the second stage holds vctr at its own
* standing point.
XRT enb t vss rhigh w=0.5u l=243u b=9   ; 7.2 Meg
XCT t vss cap_cmim w=26u l=26u          ; 1 pF
XMTP tb t vbat vbat sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMTN tb t vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPR m tb vctr vbat sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMPN m t vctr vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; conducts while vctr is still low
XMKK t kick vbat vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCK sub kick cap_cmim w=26u l=26u       ; 1 pF
XRK kick vbat vss rhigh w=0.5u l=338u b=9   ; 10 Meg: 10 us outlasts a slow edge of sub
XMUP sub su vbat vbat sg13_hv_pmos w=0.5u l=8u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMUN sub su vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; low threshold, so sub falls soon after vdd
XMUH uh sub vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; once sub starts to fall, 10 nA more
XMUL su ibn uh vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u          ; into su makes its edge sharp
XMUO su en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; no kick when the bias wakes

* vdd low detector
* The pair splits evenly at vdd = n U_T ln 100, about 0.2 V; su is high below it.
XMTS ts ibn vbat vbat sg13_hv_pmos w=1u l=12u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 4 nA
XMSG sg vss ts ts sg13_hv_pmos w=0.5u l=25u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSV vss vdd ts ts sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; W/L 100 times XMSG
XMSC sg ibp vss vss sg13_hv_nmos w=0.5u l=50u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; 2 nA
XMS1 su sg vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMS1L su ibn vbat vbat sg13_hv_pmos w=0.5u l=12u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* x well above half
* The half side's two detector units source 3 nA against a 4.2 nA sink at balance, so xh
* rises once the half side carries above about 1.4 times its share; xhb then falls.
XMXR xh ibp vss vss sg13_hv_nmos w=0.5u l=24u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMXN xhb xh vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMXL xhb ibn vbat vbat sg13_hv_pmos w=0.5u l=12u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* start-up
* The reference flows only while vdd is low or x is high, after the pre-bias. The slope
* sense subtracts four times its diode current, so the start-up stops at about 10 mV/us on vdd.
XMSA r0 sub vbat vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSB r0 xhb vbat vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSR r1 ibn r0 vbat sg13_hv_pmos w=1u l=4u ng=1 m=6 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 60 nA
XMSE r1 tb sb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSD sb sb vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCS vdd sd cap_cmim w=18.2u l=18.2u     ; 0.5 pF
XMSP sd ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 10 nA pedestal keeps the sense diode fast
XMSL sd sd vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMTH sb sd vss vss sg13_hv_nmos w=1u l=2u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSQ sq tb vbat vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 50 nA more into the sense node during
XMSI sd ibn sq vbat sg13_hv_pmos w=1u l=4u ng=1 m=5 as=0.29p ad=0.29p ps=2.58u pd=2.58u    ; the pre-bias charges C_s in time

* start-up output
* The same current leaves m and enters vctr, so the second stage keeps its balance and the
* start-up has no proportional part although 1/g_m of the second stage is 0.9 Meg.
XMSU cu sb vss vss sg13_hv_nmos w=1u l=4u ng=1 m=5 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 100 nA, 17 mV/us on vctr
XMSUC m ibp cu vss sg13_hv_nmos w=8u l=0.45u ng=1 m=5 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMSW cw sb vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSWC pd ibp cw vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u   ; XMSU and XMSW both cascoded from ibp
XMSX pd pd vbat vbat sg13_hv_pmos w=0.5u l=2u ng=1 m=2 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; small, so the source into vctr follows the sink at m
XMSY vctr pd vbat vbat sg13_hv_pmos w=0.5u l=2u ng=1 m=10 as=0.145p ad=0.145p ps=1.58u pd=1.58u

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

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
* mirror pole. The other nine units of each side feed the start-up's error detector.
XMT tail ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRX tail sx vss rhigh w=0.5u l=131u b=9   ; 3.9 Meg
XRH tail sh vss rhigh w=0.5u l=131u b=9
XM1O n1 x sx vbat sg13_hv_pmos w=2u l=5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM1D xd x sx vbat sg13_hv_pmos w=2u l=5u ng=1 m=9 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM2O dh half sh vbat sg13_hv_pmos w=2u l=5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM2D q half sh vbat sg13_hv_pmos w=2u l=5u ng=1 m=9 as=0.58p ad=0.58p ps=4.58u pd=4.58u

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
* Half of the source is off during the pre-bias, so vctr holds below the standing point
* and reaches it from below when the pre-bias ends. The bias lines overshoot for a few
* microseconds after enable, and a replica that tracked them from above would lag the gm
* cell by C dV/dt on vctr and turn the pass device on.
XM10 vctr ibn_pass vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM10S s10 ibn_pass vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM10T vctr tr s10 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRR tb tr vss rhigh w=0.5u l=300u b=9   ; 9 Meg and 0.3 pF: the second half comes back over about 2 us,
XCR tr vss cap_cmim w=14u l=14u         ; so vctr does not overshoot while n1 follows through R_c

* compensation
XRC n1 m vss rhigh w=0.5u l=157.4u b=9  ; 4.67 Meg, 3.78 Meg net of the second stage's 1/g_m: zero at 7 kHz
XCC m vctr cap_cmim w=63.2u l=63.2u      ; 6 pF

* pre-bias
* t sits at vbat while en_bat is low, falls through 7.2 Meg once it rises and is kicked high
* when vdd falls through the detector. While t is high, C_c is shorted and n1 is tied to
* vctr, so the second stage is a diode at its own standing point. n1 needs its own switch:
* through R_c alone it lags vctr by microseconds.
XMTE t en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XRT enb t vss rhigh w=0.5u l=243u b=9   ; 7.2 Meg
XCT t vss cap_cmim w=26u l=26u          ; 1 pF
XMTP tb t vbat vbat sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMTN tb t vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMVP tq tb vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMVN tq tb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMTF tb tq vbat vbat sg13_hv_pmos w=0.5u l=8u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; snaps tb high, so every switch of the pulse moves at once
XMPR m tb vctr vbat sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMPN m tq vctr vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; conducts while vctr is still low
XMNP n1 tb vctr vbat sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMNN n1 tq vctr vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMKK t kick vbat vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCK sub kick cap_cmim w=26u l=26u       ; 1 pF
XRK kick vbat vss rhigh w=0.5u l=338u b=9   ; 10 Meg: 10 us outlasts a slow edge of sub
XMKE kick en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; charged while disabled, so a wake soon after the battery gets no extra pre-bias
XMUP sub su vbat vbat sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMUN sub su vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; low threshold, so sub falls soon after vdd
XMUH uh sub vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; once sub starts to fall, 10 nA more
XMUL su ibn uh vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u          ; into su makes its edge sharp
XMUO su en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; no kick when the bias wakes

* vdd low detector
* The pair splits evenly at vdd = n U_T ln 100, about 0.2 V; su is high below it.
XMTS ts ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSG sg vss ts ts sg13_hv_pmos w=0.5u l=25u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSV vss vdd ts ts sg13_hv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; W/L 100 times XMSG
XMSC sg ibp vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; 5 nA
XMS1 su sg vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS1L su ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 10 nA: the brown-out pre-bias starts within 1 us

* error detector
* q takes the nine half units less a 17/16 copy of the nine x units, so it conducts once x
* stands about 7 mV above half. XMFS drives it to full drive while vdd is below 0.2 V, where
* the ring is dead.
XMXD xd xd vss vss sg13_hv_nmos w=1.6u l=4u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMXM q xd vss vss sg13_hv_nmos w=1.7u l=4u ng=1 as=0.493p ad=0.493p ps=3.98u pd=3.98u
XMQD q q vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMFS fq sub vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMFR q ibn fq vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* cascode bias
* Two diodes above vss, so the output mirrors below the cascodes see their diodes' drain
* voltage at any battery.
XMCB cb ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 20 nA
XMCH cb tb en_bat vbat sg13_hv_pmos w=0.5u l=8u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; charges the cascode gates during the pre-bias
XMCT cb cb cn vss sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMCN cn cn vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* drive
* dp carries a fifth of the drive, at most 30 nA from ibp. The drive leaves m and enters
* vctr in equal parts, so the second stage keeps its balance and the start-up has no
* proportional part. dn2 sits two diodes above vss.
XMGD gd q vss vss sg13_hv_nmos w=1u l=2u ng=1 m=13 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMLD dp ibp gd vss sg13_hv_nmos w=0.7u l=4u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMDD dp dp vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMDV vctr dp oh vbat sg13_hv_pmos w=0.5u l=4u ng=1 m=5 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; 150 nA at full drive
XMDC dn2 dp vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 m=4 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; four times dp, so dn keeps up with dp
XMDT dn2 dn2 dn vss sg13_hv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDN dn dn vss vss sg13_hv_nmos w=1u l=1u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDM dc dn ol vss sg13_hv_nmos w=1u l=1u ng=1 m=5 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMDK m cb dc vss sg13_hv_nmos w=1u l=0.5u ng=1 m=5 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output switches
* Drive and brake run inside the block during the pre-bias and only their legs into m and
* vctr are switched, so all four legs start together when it ends. Started from off, the
* legs' diode nodes slewed at different rates and the common-mode step moved vctr by
* hundreds of millivolts.
XMSH oh tq vbat vbat sg13_hv_pmos w=8u l=0.45u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMSO ol tb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* slope brake
* The sense diode takes a pedestal of a fifth of dp plus the current of C_s, and eight
* times that leaves vctr and enters m. The net is about 100 nA at full drive and zero at
* about 15 mV/us on vdd; the pedestal shortens the sense node's lag by a third. XMSL, a
* quarter of the dn2 stack, limits the sensed current to one dp, so the brake stays under
* twice the drive and vanishes with it.
XCS vdd sd cap_cmim w=23.5u l=23.5u     ; 0.83 pF
XMSP sd dp vbat vbat sg13_hv_pmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMSL sd dn2 sd2 vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSD sd2 sd2 vss vss sg13_hv_nmos w=1u l=1u ng=1 m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSQ sq tb vbat vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 40 nA into the sense node during
XMSI sd ibn sq vbat sg13_hv_pmos w=1u l=4u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u    ; the pre-bias charges C_s in time,
XMSX sd tq sd2 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u      ; past the limiter into the sense diode
XMBV bv sd2 ol vss sg13_hv_nmos w=1u l=1u ng=1 m=24 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBK vctr cb bv vss sg13_hv_nmos w=1u l=0.5u ng=1 m=24 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBM bc sd2 vss vss sg13_hv_nmos w=1u l=1u ng=1 m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBC bp cb bc vss sg13_hv_nmos w=1u l=0.5u ng=1 m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBP bp bp vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMBO m bp oh vbat sg13_hv_pmos w=0.5u l=4u ng=1 m=12 as=0.145p ad=0.145p ps=1.58u pd=1.58u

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

.subckt rail_integ vbat vss x half vdd ibn ibp ibn_pass en_bat vctr held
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
* Degenerated, so the output current is (x - half)/6.5 Meg, 0.15 uS, up to the tail's 40 nA either
* way. Through C_b it sets the slope of vdd, 8 mV/us for 0.1 V of error.
XMT tail ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 40 nA
XRX tail sx vss rhigh w=0.5u l=100u b=9   ; 3.25 Meg, with 1/g_m of the side 6.5 Meg at tt
XRH tail sh vss rhigh w=0.5u l=100u b=9
XM1 n1 x sx vbat sg13_hv_pmos w=8u l=8u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u   ; area for offset
XM2 dh half sh vbat sg13_hv_pmos w=8u l=8u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* mirror
* The 0.1 V of degeneration leaves 0.76 of a threshold step at the input, so the devices carry
* the area that keeps the mirror's share of the offset under that of the pair.
XM4 dh dh s4 vss sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; 32 um2, its threshold is worth 0.76 of its step at the input
XR4 s4 vss vss rhigh w=0.5u l=154u b=9   ; 5 Meg
XM6 n1 dh s6 vss sg13_hv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR6 s6 vss vss rhigh w=0.5u l=154u b=9

* boost
* 120 nA from m and the same into vctr while the ring's start gate holds it off (held high, at
* V_DD under 0.13 V at fast_hot, 0.23 V at tt, 0.33 V at slow_cold), so vctr makes most of its travel
* to a 100 uA load before the ring reports. The current runs through C_c alone. Drawn from n1 it
* also crossed R_c and the second stage's 1/g_m, which stepped vctr by 100 mV each time the boost
* came on.
XMBI bi ibp vss vss sg13_hv_nmos w=2.4u l=4u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u   ; 120 nA
XMBT bt tb bi vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBL m held bt vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBS bs ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=12 as=0.29p ad=0.29p ps=2.58u pd=2.58u    ; 120 nA
XMBQ bq tq bs vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBU vctr heldb bq vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHD heldb held vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHU heldb ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 10 nA

* second stage
* A copy of the pass stage's gm cell at 0.4 of its width and standing current, so its input
* rests at the gm cell's standing point; tied as a diode, it is the pre-bias replica.
XM9 vctr n1 s9 vss sg13_hv_nmos w=1.6u l=1u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
XR9 s9 vss vss rppd w=0.5u l=982u b=0   ; 500k
* During the pre-bias the replica runs at 7/8 of the gm cell's density, so the pass device stays
* off with some margin: at fast_hot the gm cell, its drain near the battery, ran a few per cent
* ahead of a replica at full density, and V_DD rose to 0.3 V before the loop had started.
XM10 vctr ibn_pass vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM10A vctr ibn_pass vbat vbat sg13_hv_pmos w=1u l=8u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; half a unit
XM10H s10h ibn_pass vbat vbat sg13_hv_pmos w=1u l=8u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM10S vctr tq s10h vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* kick hold
* rail_bias's start-up kick overdrives ibn_pass by up to 2 V at fast_hot, and no replica holds vctr
* against it: vctr reached 2.8 V, and the pass device turned on as soon as its own source recovered.
* vctr is held at 0 while th is high, for 5.5 us after enable, before the replica takes over.
XMQH vctr th vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHE tr en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; tr at vbat while disabled
XRR enb tr vss rhigh w=0.5u l=300u b=9   ; 9 Meg and 0.5 pF: 5.5 us
XCR tr vss cap_cmim w=18.3u l=18.3u
XMHP thb tr vbat vbat sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHN thb tr vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMGP th thb vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMGN th thb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* replica boost
* Four more replica units with their sources join the diode for the rest of the pre-bias, so vctr
* and C_b reach the standing point within a few microseconds. 200 nA alone charged them at 70 mV/us,
* and the pre-bias ended with n1 short of its level, which stepped vctr up by 0.2 V.
XM10P s10p ibn_pass vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=14 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM10Q s10q th s10p vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM10R vctr tb s10q vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM9P vctr vctr s9p vss sg13_hv_nmos w=1.6u l=1u ng=1 m=4 as=0.464p ad=0.464p ps=3.78u pd=3.78u
XR9P s9p s9q vss rppd w=0.5u l=246u b=0   ; 125k
XM9Q s9q thb s9r vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; switches at the foot: with the gate at a 1.5 V battery
XM9R s9r tq vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; they would shut at vctr 0.9 V on the drain side

* compensation
* C_b closes a fast inner loop from vdd around the pass stage, so the error integrates onto
* C_b: the outer loop is first order, and a saturated first stage limits the slope of vdd.
* R_c near 1/g_m of the second stage moves the right half-plane zero of C_c away.
XRC n1 m vss rhigh w=0.5u l=31u b=9     ; 1 Meg
XCC m vctr cap_cmim w=63.2u l=63.2u      ; 6 pF
XCB vdd n1 cap_cmim w=34.6u l=34.6u      ; 1.8 pF: at 2.6 pF the inner loop rang at 125 kHz with no load at fast_hot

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
* The pair splits evenly where vdd = n U_T ln 3, so su is high below about 0.06 V and kicks the
* pre-bias when V_DD collapses with en high. Every device is a 1u/4u unit, so the threshold rests on
* unit counts: a 5 nA sink on a long, narrow device moved a threshold of this kind to 0.29 V at
* fast_hot.
XMSR sr ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSD sr sr vss vss sg13_hv_nmos w=1u l=4u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMTU tu ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSU gu vss tu tu sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSW vss vdd tu tu sg13_hv_pmos w=1u l=4u ng=1 m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSK gu sr vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 5 nA, half the tail
XMU1 su gu vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMU1L su ibn vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 10 nA: the brown-out pre-bias starts within 1 us

* minimum load
* 1 uA from vdd keeps the pass mirror's diode at 10 nA or more, so its pole stays near 0.6 us at
* no load. With the domain's 0.5 uA alone the pole sat near 2 us, and the loop through C_b rang.
XMBD vdd ibp vss vss sg13_hv_nmos w=1u l=4u ng=1 m=20 as=0.29p ad=0.29p ps=2.58u pd=2.58u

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

.subckt rail_bias vbat vss en vpin ibn ibp ibn_pass en_bat
* junction areas: as=ad=w*0.29u, ps=pd=2*(w+0.29u) a finger

* en inverted in the pin domain
XMIP enb en vpin vpin sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMIN enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* level shift
* The cap pulls off up with the battery, so the latch powers up disabled.
XMPA off on vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; weak against 1.08 V gate drive
XMPB on off vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMNA off en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNB on enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCA vbat off cap_cmim w=2.6u l=2.6u

* vpin-good detector
* lost is high while vpin is missing. The keeper holds it without any bias; while the reference
* runs, XMPD adds a few nA so that lost also rises when vpin sags slowly. XMPE keeps XMPD off
* during the start-up kick, when pgate is driven far below its final level. XMPV sets lost
* without the reference once vpin has gone; its two diodes keep it off at vbat 3.3 V and vpin 1.32 V.
XMND lost vpin vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMPK lost lost_b keep vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPL keep vss vbat vbat sg13_hv_pmos w=0.5u l=40u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; keeper limit, well under XMND at vpin 1.08 V; its gate sits on vss so lost_b stays light
XMPD lost pgate sense vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; 12.5 nA puts the falling threshold near 0.5 V
XMPE sense kick vbat vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCL vbat lost cap_cmim w=5u l=5u   ; several times the inverter gate, so lost tracks a rising battery
XMPV lost vpin drop2 vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPV1 drop2 drop2 drop1 vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPV2 drop1 drop1 vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMLP lost_b lost vbat vbat sg13_hv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; long pair bounds the current while vpin ramps slowly
XMLN lost_b lost vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMQP lost_q lost_b vbat vbat sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMQN lost_q lost_b vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* enable gate
XMGP1 gate_mid off vbat vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGP2 en_bat lost_q gate_mid vbat sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGN1 en_bat off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMGN2 en_bat lost_q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMBP en_bat_b en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMBN en_bat_b en_bat vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* beta multiplier
XMP1 ngate pgate vbat vbat sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP2 pgate pgate vbat vbat sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN1 ngate ngate vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2 n2 ngate nres vss sg13_hv_nmos w=2u l=4u ng=1 m=8 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2C pgate ncas n2 vss sg13_hv_nmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XR1 nres vss vss rhigh w=0.5u l=70u b=9   ; 1.9 Meg for 25 nA

* cascode bias
XMPC ncas pgate vbat vbat sg13_hv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNC ncas ncas vss vss sg13_hv_nmos w=0.5u l=40u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; narrow and long, sets ncas about 0.15 V above the mirror gates

* outputs
XMO1 o1 ngate vss vss sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMO1C ibn ncas o1 vss sg13_hv_nmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMO2 o2 ngate vss vss sg13_hv_nmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMO2C ibn_pass ncas o2 vss sg13_hv_nmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMO3 ibp pgate vbat vbat sg13_hv_pmos w=2u l=4u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; no cascode, the hv pmos has gm/gds near 4000

* start-up
* kick sits at vbat while disabled and at power-up; the injector drives pgate into ngate until
* the reference is up. XMS2 watches ncas rather than ngate: at a low battery a starved reference
* holds ngate within 0.15 V of its final value, and a copy of ngate would let kick go too early.
XCS vbat kick cap_cmim w=2.6u l=2.6u
XMS1 kick en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS2 kick ncas vss vss sg13_hv_nmos w=0.5u l=16u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS3 pgate kick inject vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMS4 inject en_bat ngate vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* power-down
XMDP pgate en_bat vbat vbat sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMDN ngate en_bat_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMDC ncas en_bat_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends rail_bias

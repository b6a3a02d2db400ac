* junction areas as in the kit's cells: as = ad = w * 0.34u, ps = pd = 2 (w + 0.34u)
.subckt rail_ring_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends

.subckt rail_ring_nand2 a b y vdd vss
XMNA y a mid vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMNB mid b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMPA y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMPB y b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends

.subckt rail_ring vdd vpin vss en clk_ro held
* ring, stopped at the nand while en is low or V_DD is still low
Xstage1 s39 run s1 vdd vss rail_ring_nand2
Xstage2 s1 s2 vdd vss rail_ring_inv
Xstage3 s2 s3 vdd vss rail_ring_inv
Xstage4 s3 s4 vdd vss rail_ring_inv
Xstage5 s4 s5 vdd vss rail_ring_inv
Xstage6 s5 s6 vdd vss rail_ring_inv
Xstage7 s6 s7 vdd vss rail_ring_inv
Xstage8 s7 s8 vdd vss rail_ring_inv
Xstage9 s8 s9 vdd vss rail_ring_inv
Xstage10 s9 s10 vdd vss rail_ring_inv
Xstage11 s10 s11 vdd vss rail_ring_inv
Xstage12 s11 s12 vdd vss rail_ring_inv
Xstage13 s12 s13 vdd vss rail_ring_inv
Xstage14 s13 s14 vdd vss rail_ring_inv
Xstage15 s14 s15 vdd vss rail_ring_inv
Xstage16 s15 s16 vdd vss rail_ring_inv
Xstage17 s16 s17 vdd vss rail_ring_inv
Xstage18 s17 s18 vdd vss rail_ring_inv
Xstage19 s18 s19 vdd vss rail_ring_inv
Xstage20 s19 s20 vdd vss rail_ring_inv
Xstage21 s20 s21 vdd vss rail_ring_inv
Xstage22 s21 s22 vdd vss rail_ring_inv
Xstage23 s22 s23 vdd vss rail_ring_inv
Xstage24 s23 s24 vdd vss rail_ring_inv
Xstage25 s24 s25 vdd vss rail_ring_inv
Xstage26 s25 s26 vdd vss rail_ring_inv
Xstage27 s26 s27 vdd vss rail_ring_inv
Xstage28 s27 s28 vdd vss rail_ring_inv
Xstage29 s28 s29 vdd vss rail_ring_inv
Xstage30 s29 s30 vdd vss rail_ring_inv
Xstage31 s30 s31 vdd vss rail_ring_inv
Xstage32 s31 s32 vdd vss rail_ring_inv
Xstage33 s32 s33 vdd vss rail_ring_inv
Xstage34 s33 s34 vdd vss rail_ring_inv
Xstage35 s34 s35 vdd vss rail_ring_inv
Xstage36 s35 s36 vdd vss rail_ring_inv
Xstage37 s36 s37 vdd vss rail_ring_inv
Xstage38 s37 s38 vdd vss rail_ring_inv
Xstage39 s38 s39 vdd vss rail_ring_inv

* second fanout, the tap buffer takes the place of the dummy at s21
Xdummy1 s1 free1 vdd vss rail_ring_inv
Xdummy2 s2 free2 vdd vss rail_ring_inv
Xdummy3 s3 free3 vdd vss rail_ring_inv
Xdummy4 s4 free4 vdd vss rail_ring_inv
Xdummy5 s5 free5 vdd vss rail_ring_inv
Xdummy6 s6 free6 vdd vss rail_ring_inv
Xdummy7 s7 free7 vdd vss rail_ring_inv
Xdummy8 s8 free8 vdd vss rail_ring_inv
Xdummy9 s9 free9 vdd vss rail_ring_inv
Xdummy10 s10 free10 vdd vss rail_ring_inv
Xdummy11 s11 free11 vdd vss rail_ring_inv
Xdummy12 s12 free12 vdd vss rail_ring_inv
Xdummy13 s13 free13 vdd vss rail_ring_inv
Xdummy14 s14 free14 vdd vss rail_ring_inv
Xdummy15 s15 free15 vdd vss rail_ring_inv
Xdummy16 s16 free16 vdd vss rail_ring_inv
Xdummy17 s17 free17 vdd vss rail_ring_inv
Xdummy18 s18 free18 vdd vss rail_ring_inv
Xdummy19 s19 free19 vdd vss rail_ring_inv
Xdummy20 s20 free20 vdd vss rail_ring_inv
Xdummy22 s22 free22 vdd vss rail_ring_inv
Xdummy23 s23 free23 vdd vss rail_ring_inv
Xdummy24 s24 free24 vdd vss rail_ring_inv
Xdummy25 s25 free25 vdd vss rail_ring_inv
Xdummy26 s26 free26 vdd vss rail_ring_inv
Xdummy27 s27 free27 vdd vss rail_ring_inv
Xdummy28 s28 free28 vdd vss rail_ring_inv
Xdummy29 s29 free29 vdd vss rail_ring_inv
Xdummy30 s30 free30 vdd vss rail_ring_inv
Xdummy31 s31 free31 vdd vss rail_ring_inv
Xdummy32 s32 free32 vdd vss rail_ring_inv
Xdummy33 s33 free33 vdd vss rail_ring_inv
Xdummy34 s34 free34 vdd vss rail_ring_inv
Xdummy35 s35 free35 vdd vss rail_ring_inv
Xdummy36 s36 free36 vdd vss rail_ring_inv
Xdummy37 s37 free37 vdd vss rail_ring_inv
Xdummy38 s38 free38 vdd vss rail_ring_inv
Xdummy39 s39 free39 vdd vss rail_ring_inv

* wire estimate
Cwire1 s1 vss 0.8f
Cwire2 s2 vss 0.8f
Cwire3 s3 vss 0.8f
Cwire4 s4 vss 0.8f
Cwire5 s5 vss 0.8f
Cwire6 s6 vss 0.8f
Cwire7 s7 vss 0.8f
Cwire8 s8 vss 0.8f
Cwire9 s9 vss 0.8f
Cwire10 s10 vss 0.8f
Cwire11 s11 vss 0.8f
Cwire12 s12 vss 0.8f
Cwire13 s13 vss 0.8f
Cwire14 s14 vss 0.8f
Cwire15 s15 vss 0.8f
Cwire16 s16 vss 0.8f
Cwire17 s17 vss 0.8f
Cwire18 s18 vss 0.8f
Cwire19 s19 vss 0.8f
Cwire20 s20 vss 0.8f
Cwire21 s21 vss 0.8f
Cwire22 s22 vss 0.8f
Cwire23 s23 vss 0.8f
Cwire24 s24 vss 0.8f
Cwire25 s25 vss 0.8f
Cwire26 s26 vss 0.8f
Cwire27 s27 vss 0.8f
Cwire28 s28 vss 0.8f
Cwire29 s29 vss 0.8f
Cwire30 s30 vss 0.8f
Cwire31 s31 vss 0.8f
Cwire32 s32 vss 0.8f
Cwire33 s33 vss 0.8f
Cwire34 s34 vss 0.8f
Cwire35 s35 vss 0.8f
Cwire36 s36 vss 0.8f
Cwire37 s37 vss 0.8f
Cwire38 s38 vss 0.8f
Cwire39 s39 vss 0.8f

* tap buffers
Xtap s21 tap vdd vss rail_ring_inv
Xtapb tap tapb vdd vss rail_ring_inv

* wilson mirror shifter
XMN1 sense tap vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 shift tapb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 mirror mirror vpin vpin sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2 sense mirror vpin vpin sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3 shift sense mirror vpin sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNE shift enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output at vpin
* the first inverter runs from the mirror node: at high V_DD the shifted node rises only to the mirror
* node, near vpin/2, within a ring half period, and an inverter from vpin would not switch
XMN3 shiftb shift foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS foot tap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; limits the crossover current, which the mirror returns to the sense node, to a quarter of that of xmn1
XMP4 shiftb shift mirror vpin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7 buffer shiftb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP8 buffer shiftb vpin vpin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN9 bufferb buffer vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP9 bufferb buffer vpin vpin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 clk_ro bufferb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 clk_ro enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 clk_ro bufferb stack vpin sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP6 stack enb vpin vpin sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* start gate
* While V_DD rises slowly the stages drift to their common DC point, and without noise the ring
* does not leave it. The nand is held off, so the stages keep alternating levels, until V_DD lets
* the wide NMOS sink the stack's 43 to 83 nA (0.33 V at slow_cold, 0.23 V at tt, 0.13 V at
* fast_hot); the first edge then starts the ring at a known supply.
XMDV held vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDP1 held vss dp1 vpin sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; long stack keeps the static current near 60 nA
XMDP2 dp1 vss dp2 vpin sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDP3 dp2 vss vpin vpin sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRN1 run enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRN2 run held vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRP1 rp enb vpin vpin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP2 run held rp vpin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* enable inverter
XMN6 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP7 enb en vpin vpin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates of the dummy outputs, the shifter and the start gate
* Without them these nodes held only junctions, and gear stopped with a time step too small at
* the shifter's edges in most whole-loop runs.
Cfree1 free1 vss 0.5f
Cfree2 free2 vss 0.5f
Cfree3 free3 vss 0.5f
Cfree4 free4 vss 0.5f
Cfree5 free5 vss 0.5f
Cfree6 free6 vss 0.5f
Cfree7 free7 vss 0.5f
Cfree8 free8 vss 0.5f
Cfree9 free9 vss 0.5f
Cfree10 free10 vss 0.5f
Cfree11 free11 vss 0.5f
Cfree12 free12 vss 0.5f
Cfree13 free13 vss 0.5f
Cfree14 free14 vss 0.5f
Cfree15 free15 vss 0.5f
Cfree16 free16 vss 0.5f
Cfree17 free17 vss 0.5f
Cfree18 free18 vss 0.5f
Cfree19 free19 vss 0.5f
Cfree20 free20 vss 0.5f
Cfree22 free22 vss 0.5f
Cfree23 free23 vss 0.5f
Cfree24 free24 vss 0.5f
Cfree25 free25 vss 0.5f
Cfree26 free26 vss 0.5f
Cfree27 free27 vss 0.5f
Cfree28 free28 vss 0.5f
Cfree29 free29 vss 0.5f
Cfree30 free30 vss 0.5f
Cfree31 free31 vss 0.5f
Cfree32 free32 vss 0.5f
Cfree33 free33 vss 0.5f
Cfree34 free34 vss 0.5f
Cfree35 free35 vss 0.5f
Cfree36 free36 vss 0.5f
Cfree37 free37 vss 0.5f
Cfree38 free38 vss 0.5f
Cfree39 free39 vss 0.5f
Cwtap tap vss 1f
Cwtapb tapb vss 1f
Cwsense sense vss 1f
Cwshift shift vss 1f
Cwmirror mirror vss 1f
Cwfoot foot vss 1f
Cwshiftb shiftb vss 1f
Cwbuffer buffer vss 1f
Cwbufferb bufferb vss 1f
Cwstack stack vss 1f
Cwheld held vss 1f
Cwdp1 dp1 vss 1f
Cwdp2 dp2 vss 1f
Cwrun run vss 1f
Cwrp rp vss 1f
.ends

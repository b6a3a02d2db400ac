* load: lv nmos sink, 10:1 mirror of a bench reference
Vsink sink_sup 0 1.2
Iref sink_sup sink_ref {iload/10}
XMR sink_ref sink_ref 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 as=2.9p ad=2.9p ps=21u pd=21u
XMS vdd sink_ref 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=10 as=2.9p ad=2.9p ps=21u pd=21u   ; 1u/um keeps v_dsat near 0.1 V

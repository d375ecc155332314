v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {if_drawn.sch  small drawn cell for the inversion-factor tests} 0 -200 0 0 0.4 0.4 {}
C {lv_pmos.sym} 200 0 0 0 {name=Mtail model=sg13_lv_pmos spiceprefix=X w=10u l=2u ng=2 m=1 as=1p ad=1p ps=6u pd=6u info="IF 2, tail"}
C {lv_pmos.sym} 100 100 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=20u l=1u ng=4 m=1 as=2p ad=2p ps=12u pd=12u info="IF 0.1, reads four times high"}
C {lv_nmos.sym} 100 300 0 0 {name=Ms model=sg13_lv_nmos spiceprefix=X w=4u l=4u ng=1 m=1 as=1p ad=1p ps=6u pd=6u info="IF 1 at full scale, held at another code"}
C {lv_nmos.sym} 300 300 0 0 {name=Sw model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.3p ad=0.3p ps=2u pd=2u info="IF 0.5 on, switch into a 1 pF load"}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R1 model=rppd spiceprefix=X w=1e-6 l=10e-6 b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=tail}

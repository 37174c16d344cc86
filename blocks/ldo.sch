v {xschem version=3.4.7 file_version=1.2
* The regulator: capless PMOS-pass linear regulator
}
G {}
K {}
V {}
S {}
E {}
T {ldo: capless PMOS-pass regulator} -700 -900 0 0 0.6 0.6 {}
T {Each kit device's format leaves out m=. A device of several unit widths is one instance with ng fingers.} -700 -820 0 0 0.3 0.3 {}
T {Ports} -700 -700 0 0 0.4 0.4 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=GND sim_pinnumber=2}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {opin.sym} -600 -420 0 0 {name=p4 lab=VOUT sim_pinnumber=4}
C {ipin.sym} -600 -360 0 0 {name=p5 lab=VSENSE sim_pinnumber=5}
T {Bias core} -700 -200 0 0 0.4 0.4 {}
C {bias_core.sym} -550 0 0 0 {name=xcore}
T {First stage: PMOS pair, NMOS mirror} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -550 0 0 {name=xt0 w=4u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {pair_p.sym} 250 -250 0 0 {name=xpair}
T {Output stage: folded flipped follower} 1100 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 550 0 0 {name=xm3 w=40u l=4u ng=4 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 550 0 0 {name=xm4 w=40u l=4u ng=4 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
T {First stage's pole} 3200 -700 0 0 0.4 0.4 {}
C {cap_ldo_pole.sym} 3300 -450 0 0 {name=xc1}
T {Pass device, divider and capacitors} 4400 -700 0 0 0.4 0.4 {}
C {pass_ldo.sym} 4550 -450 0 0 {name=xpass}
C {ladder_rppd.sym} 4950 0 0 0 {name=xlad}
C {cap_ldo_out.sym} 4550 350 0 0 {name=xco}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 250 0 0 {name=xcas2 w=20u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -550 0 0 {name=xpbs w=48u l=8u ng=6 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -250 0 0 {name=xnbs w=4u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 -550 0 0 {name=xbs2 w=4u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 -250 0 0 {name=xbd2a w=1u l=12u ng=1 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 250 0 0 {name=xbd2b w=1u l=12u ng=1 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -550 0 0 {name=xt1 w=4u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -550 0 0 {name=xsrc w=864u l=8u ng=108 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -250 0 0 {name=xcas w=20u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 250 0 0 {name=xsink w=96u l=4u ng=24 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=xmc w=20u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 -550 0 0 {name=xcbs w=4u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 -250 0 0 {name=xcbd w=1u l=12u ng=1 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 250 0 0 {name=xclamp w=10u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {cap_ldo_cm.sym} 4550 0 0 0 {name=xcm}
C {cap_ldo_cs.sym} 4250 0 0 0 {name=xcs}
T {Power-up hold} 5300 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -550 0 0 {name=xhold w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 5750 -550 0 0 {name=xhu w=96u l=8u ng=12 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 5750 -250 0 0 {name=xhd w=0.3u l=200u ng=1 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 -550 0 0 {name=xinvp w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 -250 0 0 {name=xinvn w=0.3u l=50u ng=1 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 250 0 0 {name=xcb w=10u l=10u ng=1 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_hv_nmos.sym} 6450 -250 0 0 {name=xv1 w=1u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X
format="@name @pinlist @model w=@w l=@l ng=@ng"}
C {cap_ldo_hold.sym} 6450 250 0 0 {name=xchold}
N -550 -80 -550 -100 {}
N -550 80 -550 100 {}
N -450 -30 -430 -30 {}
N -450 0 -430 0 {}
N -450 30 -430 30 {}
N 270 -520 270 -500 {}
N 230 -550 210 -550 {}
N 270 -580 270 -600 {}
N 270 -550 350 -550 {}
N 180 -270 160 -270 {}
N 180 -250 160 -250 {}
N 180 -230 160 -230 {}
N 320 -270 340 -270 {}
N 320 -250 340 -250 {}
N 250 -170 250 -150 {}
N 170 520 170 500 {}
N 130 550 110 550 {}
N 170 580 170 600 {}
N 170 550 250 550 {}
N 520 520 520 500 {}
N 480 550 460 550 {}
N 520 580 520 600 {}
N 520 550 600 550 {}
N 3300 -510 3300 -530 {}
N 3300 -390 3300 -370 {}
N 4470 -460 4450 -460 {}
N 4470 -440 4450 -440 {}
N 4630 -460 4650 -460 {}
N 4550 -380 4550 -360 {}
N 5050 -400 5070 -400 {}
N 5050 -380 5070 -380 {}
N 5050 -360 5070 -360 {}
N 5050 -340 5070 -340 {}
N 5050 -320 5070 -320 {}
N 5050 -300 5070 -300 {}
N 5050 -280 5070 -280 {}
N 5050 -260 5070 -260 {}
N 5050 -240 5070 -240 {}
N 5050 -220 5070 -220 {}
N 5050 -200 5070 -200 {}
N 5050 -180 5070 -180 {}
N 5050 -160 5070 -160 {}
N 5050 -140 5070 -140 {}
N 5050 -120 5070 -120 {}
N 5050 -100 5070 -100 {}
N 5050 -80 5070 -80 {}
N 5050 -60 5070 -60 {}
N 5050 -40 5070 -40 {}
N 5050 -20 5070 -20 {}
N 5050 0 5070 0 {}
N 5050 20 5070 20 {}
N 5050 40 5070 40 {}
N 5050 60 5070 60 {}
N 5050 80 5070 80 {}
N 5050 100 5070 100 {}
N 5050 120 5070 120 {}
N 5050 140 5070 140 {}
N 5050 160 5070 160 {}
N 5050 180 5070 180 {}
N 5050 200 5070 200 {}
N 5050 220 5070 220 {}
N 5050 240 5070 240 {}
N 5050 260 5070 260 {}
N 5050 280 5070 280 {}
N 5050 300 5070 300 {}
N 5050 320 5070 320 {}
N 5050 340 5070 340 {}
N 5050 360 5070 360 {}
N 5050 380 5070 380 {}
N 5050 400 5070 400 {}
N 4950 460 4950 480 {}
N 4550 290 4550 270 {}
N 4550 410 4550 430 {}
N 570 -520 570 -500 {}
N 530 -550 510 -550 {}
N 570 -580 570 -600 {}
N 570 -550 650 -550 {}
N 1170 -520 1170 -500 {}
N 1130 -550 1110 -550 {}
N 1170 -580 1170 -600 {}
N 1170 -550 1250 -550 {}
N 1170 -280 1170 -300 {}
N 1130 -250 1110 -250 {}
N 1170 -220 1170 -200 {}
N 1170 -250 1250 -250 {}
N 1170 220 1170 200 {}
N 1130 250 1110 250 {}
N 1170 280 1170 300 {}
N 1170 250 1250 250 {}
N 1520 280 1520 300 {}
N 1480 250 1460 250 {}
N 1520 220 1520 200 {}
N 1520 250 1600 250 {}
N 1870 -520 1870 -500 {}
N 1830 -550 1810 -550 {}
N 1870 -580 1870 -600 {}
N 1870 -550 1950 -550 {}
N 1870 -280 1870 -300 {}
N 1830 -250 1810 -250 {}
N 1870 -220 1870 -200 {}
N 1870 -250 1950 -250 {}
N 1870 280 1870 300 {}
N 1830 250 1810 250 {}
N 1870 220 1870 200 {}
N 1870 250 1950 250 {}
N 4550 -60 4550 -80 {}
N 4550 60 4550 80 {}
N 4250 -60 4250 -80 {}
N 4250 60 4250 80 {}
N 2220 220 2220 200 {}
N 2180 250 2160 250 {}
N 2220 280 2220 300 {}
N 2220 250 2300 250 {}
N 2220 -520 2220 -500 {}
N 2180 -550 2160 -550 {}
N 2220 -580 2220 -600 {}
N 2220 -550 2300 -550 {}
N 2220 -280 2220 -300 {}
N 2180 -250 2160 -250 {}
N 2220 -220 2220 -200 {}
N 2220 -250 2300 -250 {}
N 2570 -520 2570 -500 {}
N 2530 -550 2510 -550 {}
N 2570 -580 2570 -600 {}
N 2570 -550 2650 -550 {}
N 2570 -280 2570 -300 {}
N 2530 -250 2510 -250 {}
N 2570 -220 2570 -200 {}
N 2570 -250 2650 -250 {}
N 2570 220 2570 200 {}
N 2530 250 2510 250 {}
N 2570 280 2570 300 {}
N 2570 250 2650 250 {}
C {lab_pin.sym} -550 -100 1 0 {name=l1 lab=VIN}
C {lab_pin.sym} -550 100 3 0 {name=l2 lab=GND}
C {lab_pin.sym} -430 -30 0 1 {name=l3 lab=PB}
C {lab_pin.sym} -430 0 0 1 {name=l4 lab=NB}
C {lab_pin.sym} -430 30 0 1 {name=l5 lab=NCORE}
C {lab_pin.sym} 270 -500 3 0 {name=l6 lab=tail}
C {lab_pin.sym} 210 -550 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 270 -600 1 0 {name=l8 lab=VIN}
C {lab_pin.sym} 350 -550 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 160 -270 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 160 -250 0 0 {name=l11 lab=FB}
C {lab_pin.sym} 160 -230 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 340 -270 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 340 -250 0 1 {name=l14 lab=V1}
C {lab_pin.sym} 250 -150 3 0 {name=l15 lab=tail}
C {lab_pin.sym} 170 500 1 0 {name=l80 lab=Y}
C {lab_pin.sym} 110 550 0 0 {name=l81 lab=Y}
C {lab_pin.sym} 170 600 3 0 {name=l82 lab=GND}
C {lab_pin.sym} 250 550 0 1 {name=l83 lab=GND}
C {lab_pin.sym} 520 500 1 0 {name=l88 lab=V1}
C {lab_pin.sym} 460 550 0 0 {name=l89 lab=Y}
C {lab_pin.sym} 520 600 3 0 {name=l90 lab=GND}
C {lab_pin.sym} 600 550 0 1 {name=l91 lab=GND}
C {lab_pin.sym} 3300 -530 1 0 {name=l96 lab=V1}
C {lab_pin.sym} 3300 -370 3 0 {name=l97 lab=GND}
C {lab_pin.sym} 4450 -460 0 0 {name=l120 lab=G}
C {lab_pin.sym} 4450 -440 0 0 {name=l121 lab=VIN}
C {lab_pin.sym} 4650 -460 0 1 {name=l122 lab=VOUT}
C {lab_pin.sym} 4550 -360 3 0 {name=l123 lab=VIN}
C {lab_pin.sym} 5070 -400 0 1 {name=l124 lab=GND}
C {noconn.sym} 5070 -380 0 1 {name=l125}
C {noconn.sym} 5070 -360 0 1 {name=l126}
C {noconn.sym} 5070 -340 0 1 {name=l127}
C {noconn.sym} 5070 -320 0 1 {name=l128}
C {noconn.sym} 5070 -300 0 1 {name=l129}
C {noconn.sym} 5070 -280 0 1 {name=l130}
C {noconn.sym} 5070 -260 0 1 {name=l131}
C {noconn.sym} 5070 -240 0 1 {name=l132}
C {noconn.sym} 5070 -220 0 1 {name=l133}
C {noconn.sym} 5070 -200 0 1 {name=l134}
C {noconn.sym} 5070 -180 0 1 {name=l135}
C {noconn.sym} 5070 -160 0 1 {name=l136}
C {noconn.sym} 5070 -140 0 1 {name=l137}
C {noconn.sym} 5070 -120 0 1 {name=l138}
C {noconn.sym} 5070 -100 0 1 {name=l139}
C {noconn.sym} 5070 -80 0 1 {name=l140}
C {noconn.sym} 5070 -60 0 1 {name=l141}
C {noconn.sym} 5070 -40 0 1 {name=l142}
C {noconn.sym} 5070 -20 0 1 {name=l143}
C {lab_pin.sym} 5070 0 0 1 {name=l144 lab=FB}
C {noconn.sym} 5070 20 0 1 {name=l145}
C {noconn.sym} 5070 40 0 1 {name=l146}
C {noconn.sym} 5070 60 0 1 {name=l147}
C {noconn.sym} 5070 80 0 1 {name=l148}
C {noconn.sym} 5070 100 0 1 {name=l149}
C {noconn.sym} 5070 120 0 1 {name=l150}
C {noconn.sym} 5070 140 0 1 {name=l151}
C {noconn.sym} 5070 160 0 1 {name=l152}
C {noconn.sym} 5070 180 0 1 {name=l153}
C {noconn.sym} 5070 200 0 1 {name=l154}
C {noconn.sym} 5070 220 0 1 {name=l155}
C {noconn.sym} 5070 240 0 1 {name=l156}
C {noconn.sym} 5070 260 0 1 {name=l157}
C {noconn.sym} 5070 280 0 1 {name=l158}
C {noconn.sym} 5070 300 0 1 {name=l159}
C {noconn.sym} 5070 320 0 1 {name=l160}
C {noconn.sym} 5070 340 0 1 {name=l161}
C {noconn.sym} 5070 360 0 1 {name=l162}
C {noconn.sym} 5070 380 0 1 {name=l163}
C {lab_pin.sym} 5070 400 0 1 {name=l164 lab=VSENSE}
C {lab_pin.sym} 4950 480 3 0 {name=l165 lab=GND}
C {lab_pin.sym} 4550 270 1 0 {name=l168 lab=VOUT}
C {lab_pin.sym} 4550 430 3 0 {name=l169 lab=GND}
C {lab_pin.sym} 570 -500 3 0 {name=l170 lab=tail}
C {lab_pin.sym} 510 -550 0 0 {name=l171 lab=PB}
C {lab_pin.sym} 570 -600 1 0 {name=l172 lab=VIN}
C {lab_pin.sym} 650 -550 0 1 {name=l173 lab=VIN}
C {lab_pin.sym} 1170 -500 3 0 {name=l174 lab=G}
C {lab_pin.sym} 1110 -550 0 0 {name=l175 lab=PBS}
C {lab_pin.sym} 1170 -600 1 0 {name=l176 lab=VIN}
C {lab_pin.sym} 1250 -550 0 1 {name=l177 lab=VIN}
C {lab_pin.sym} 1170 -300 1 0 {name=l178 lab=C2}
C {lab_pin.sym} 1110 -250 0 0 {name=l179 lab=VBC}
C {lab_pin.sym} 1170 -200 3 0 {name=l180 lab=Q}
C {lab_pin.sym} 1250 -250 0 1 {name=l181 lab=GND}
C {lab_pin.sym} 1170 200 1 0 {name=l182 lab=Q}
C {lab_pin.sym} 1110 250 0 0 {name=l183 lab=NB}
C {lab_pin.sym} 1170 300 3 0 {name=l184 lab=GND}
C {lab_pin.sym} 1250 250 0 1 {name=l185 lab=GND}
C {lab_pin.sym} 1520 300 3 0 {name=l186 lab=Q}
C {lab_pin.sym} 1460 250 0 0 {name=l187 lab=V1}
C {lab_pin.sym} 1520 200 1 0 {name=l188 lab=VSENSE}
C {lab_pin.sym} 1600 250 0 1 {name=l189 lab=VSENSE}
C {lab_pin.sym} 1870 -500 3 0 {name=l190 lab=VBC}
C {lab_pin.sym} 1810 -550 0 0 {name=l191 lab=PB}
C {lab_pin.sym} 1870 -600 1 0 {name=l192 lab=VIN}
C {lab_pin.sym} 1950 -550 0 1 {name=l193 lab=VIN}
C {lab_pin.sym} 1870 -300 1 0 {name=l194 lab=VBC}
C {lab_pin.sym} 1810 -250 0 0 {name=l195 lab=VBC}
C {lab_pin.sym} 1870 -200 3 0 {name=l196 lab=GND}
C {lab_pin.sym} 1950 -250 0 1 {name=l197 lab=GND}
C {lab_pin.sym} 1870 300 3 0 {name=l198 lab=Q}
C {lab_pin.sym} 1810 250 0 0 {name=l199 lab=VSENSE}
C {lab_pin.sym} 1870 200 1 0 {name=l200 lab=VOUT}
C {lab_pin.sym} 1950 250 0 1 {name=l201 lab=VOUT}
C {lab_pin.sym} 4550 -80 1 0 {name=l202 lab=G}
C {lab_pin.sym} 4550 80 3 0 {name=l203 lab=VSENSE}
C {lab_pin.sym} 4250 -80 1 0 {name=l204 lab=Q}
C {lab_pin.sym} 4250 80 3 0 {name=l205 lab=VSENSE}
C {lab_pin.sym} 2220 200 1 0 {name=l206 lab=G}
C {lab_pin.sym} 2160 250 0 0 {name=l207 lab=VB2}
C {lab_pin.sym} 2220 300 3 0 {name=l208 lab=C2}
C {lab_pin.sym} 2300 250 0 1 {name=l209 lab=GND}
C {lab_pin.sym} 2220 -500 3 0 {name=l210 lab=PBS}
C {lab_pin.sym} 2160 -550 0 0 {name=l211 lab=PBS}
C {lab_pin.sym} 2220 -600 1 0 {name=l212 lab=VIN}
C {lab_pin.sym} 2300 -550 0 1 {name=l213 lab=VIN}
C {lab_pin.sym} 2220 -300 1 0 {name=l214 lab=PBS}
C {lab_pin.sym} 2160 -250 0 0 {name=l215 lab=NB}
C {lab_pin.sym} 2220 -200 3 0 {name=l216 lab=GND}
C {lab_pin.sym} 2300 -250 0 1 {name=l217 lab=GND}
C {lab_pin.sym} 2570 -500 3 0 {name=l218 lab=VB2}
C {lab_pin.sym} 2510 -550 0 0 {name=l219 lab=PB}
C {lab_pin.sym} 2570 -600 1 0 {name=l220 lab=VIN}
C {lab_pin.sym} 2650 -550 0 1 {name=l221 lab=VIN}
C {lab_pin.sym} 2570 -300 1 0 {name=l222 lab=VB2}
C {lab_pin.sym} 2510 -250 0 0 {name=l223 lab=VB2}
C {lab_pin.sym} 2570 -200 3 0 {name=l224 lab=VB2M}
C {lab_pin.sym} 2650 -250 0 1 {name=l225 lab=GND}
C {lab_pin.sym} 2570 200 1 0 {name=l226 lab=VB2M}
C {lab_pin.sym} 2510 250 0 0 {name=l227 lab=VB2M}
C {lab_pin.sym} 2570 300 3 0 {name=l228 lab=GND}
C {lab_pin.sym} 2650 250 0 1 {name=l229 lab=GND}
N 5420 -580 5420 -600 {}
N 5380 -550 5360 -550 {}
N 5420 -520 5420 -500 {}
N 5420 -550 5500 -550 {}
N 5770 -580 5770 -600 {}
N 5730 -550 5710 -550 {}
N 5770 -520 5770 -500 {}
N 5770 -550 5850 -550 {}
N 5770 -280 5770 -300 {}
N 5730 -250 5710 -250 {}
N 5770 -220 5770 -200 {}
N 5770 -250 5850 -250 {}
N 6120 -580 6120 -600 {}
N 6080 -550 6060 -550 {}
N 6120 -520 6120 -500 {}
N 6120 -550 6200 -550 {}
N 6120 -280 6120 -300 {}
N 6080 -250 6060 -250 {}
N 6120 -220 6120 -200 {}
N 6120 -250 6200 -250 {}
N 6120 220 6120 200 {}
N 6080 250 6060 250 {}
N 6120 280 6120 300 {}
N 6120 250 6200 250 {}
N 6470 -280 6470 -300 {}
N 6430 -250 6410 -250 {}
N 6470 -220 6470 -200 {}
N 6470 -250 6550 -250 {}
N 6450 190 6450 170 {}
N 6450 310 6450 330 {}
C {lab_pin.sym} 5420 -600 1 0 {name=l230 lab=VIN}
C {lab_pin.sym} 5360 -550 0 0 {name=l231 lab=HOLD}
C {lab_pin.sym} 5420 -500 3 0 {name=l232 lab=G}
C {lab_pin.sym} 5500 -550 0 1 {name=l233 lab=VIN}
C {lab_pin.sym} 5770 -600 1 0 {name=l234 lab=VIN}
C {lab_pin.sym} 5710 -550 0 0 {name=l235 lab=PBS}
C {lab_pin.sym} 5770 -500 3 0 {name=l236 lab=HOLD}
C {lab_pin.sym} 5850 -550 0 1 {name=l237 lab=VIN}
C {lab_pin.sym} 5770 -300 1 0 {name=l238 lab=HOLD}
C {lab_pin.sym} 5710 -250 0 0 {name=l239 lab=VIN}
C {lab_pin.sym} 5770 -200 3 0 {name=l240 lab=GND}
C {lab_pin.sym} 5850 -250 0 1 {name=l241 lab=GND}
C {lab_pin.sym} 6120 -600 1 0 {name=l246 lab=VIN}
C {lab_pin.sym} 6060 -550 0 0 {name=l247 lab=HOLD}
C {lab_pin.sym} 6120 -500 3 0 {name=l248 lab=HOLDB}
C {lab_pin.sym} 6200 -550 0 1 {name=l249 lab=VIN}
C {lab_pin.sym} 6120 -300 1 0 {name=l250 lab=HOLDB}
C {lab_pin.sym} 6060 -250 0 0 {name=l251 lab=HOLD}
C {lab_pin.sym} 6120 -200 3 0 {name=l252 lab=GND}
C {lab_pin.sym} 6200 -250 0 1 {name=l253 lab=GND}
C {lab_pin.sym} 6120 200 1 0 {name=l254 lab=GND}
C {lab_pin.sym} 6060 250 0 0 {name=l255 lab=HOLDB}
C {lab_pin.sym} 6120 300 3 0 {name=l256 lab=GND}
C {lab_pin.sym} 6200 250 0 1 {name=l257 lab=GND}
C {lab_pin.sym} 6470 -300 1 0 {name=l258 lab=V1}
C {lab_pin.sym} 6410 -250 0 0 {name=l259 lab=HOLDB}
C {lab_pin.sym} 6470 -200 3 0 {name=l260 lab=GND}
C {lab_pin.sym} 6550 -250 0 1 {name=l261 lab=GND}
C {lab_pin.sym} 6450 170 1 0 {name=l262 lab=HOLD}
C {lab_pin.sym} 6450 330 3 0 {name=l263 lab=GND}

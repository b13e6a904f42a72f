* mismatch draws of single sky130 transistors, twelve copies in each group
vgn gn 0 0.7
vdn dn 0 0.9
vgp gp 0 -1.1
vdp dp 0 -0.9

xna1 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna2 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna3 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna4 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna5 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna6 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna7 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna8 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna9 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna10 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna11 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
xna12 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1

xnb1 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb2 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb3 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb4 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb5 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb6 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb7 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb8 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb9 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb10 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb11 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
xnb12 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1

xpa1 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa2 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa3 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa4 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa5 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa6 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa7 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa8 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa9 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa10 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa11 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
xpa12 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1

xpb1 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb2 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb3 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb4 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb5 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb6 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb7 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb8 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb9 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb10 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb11 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
xpb12 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1

xns1 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns2 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns3 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns4 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns5 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns6 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns7 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns8 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns9 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns10 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns11 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1
xns12 dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1

xps1 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps2 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps3 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps4 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps5 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps6 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps7 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps8 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps9 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps10 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps11 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
xps12 dp gp 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1

.control
set numdgt=12
op
let vth_na1 = @m.xna1.msky130_fd_pr__nfet_01v8[vth]
let id_na1 = @m.xna1.msky130_fd_pr__nfet_01v8[id]
let gm_na1 = @m.xna1.msky130_fd_pr__nfet_01v8[gm]
print vth_na1 id_na1 gm_na1
let vth_na2 = @m.xna2.msky130_fd_pr__nfet_01v8[vth]
let id_na2 = @m.xna2.msky130_fd_pr__nfet_01v8[id]
let gm_na2 = @m.xna2.msky130_fd_pr__nfet_01v8[gm]
print vth_na2 id_na2 gm_na2
let vth_na3 = @m.xna3.msky130_fd_pr__nfet_01v8[vth]
let id_na3 = @m.xna3.msky130_fd_pr__nfet_01v8[id]
let gm_na3 = @m.xna3.msky130_fd_pr__nfet_01v8[gm]
print vth_na3 id_na3 gm_na3
let vth_na4 = @m.xna4.msky130_fd_pr__nfet_01v8[vth]
let id_na4 = @m.xna4.msky130_fd_pr__nfet_01v8[id]
let gm_na4 = @m.xna4.msky130_fd_pr__nfet_01v8[gm]
print vth_na4 id_na4 gm_na4
let vth_na5 = @m.xna5.msky130_fd_pr__nfet_01v8[vth]
let id_na5 = @m.xna5.msky130_fd_pr__nfet_01v8[id]
let gm_na5 = @m.xna5.msky130_fd_pr__nfet_01v8[gm]
print vth_na5 id_na5 gm_na5
let vth_na6 = @m.xna6.msky130_fd_pr__nfet_01v8[vth]
let id_na6 = @m.xna6.msky130_fd_pr__nfet_01v8[id]
let gm_na6 = @m.xna6.msky130_fd_pr__nfet_01v8[gm]
print vth_na6 id_na6 gm_na6
let vth_na7 = @m.xna7.msky130_fd_pr__nfet_01v8[vth]
let id_na7 = @m.xna7.msky130_fd_pr__nfet_01v8[id]
let gm_na7 = @m.xna7.msky130_fd_pr__nfet_01v8[gm]
print vth_na7 id_na7 gm_na7
let vth_na8 = @m.xna8.msky130_fd_pr__nfet_01v8[vth]
let id_na8 = @m.xna8.msky130_fd_pr__nfet_01v8[id]
let gm_na8 = @m.xna8.msky130_fd_pr__nfet_01v8[gm]
print vth_na8 id_na8 gm_na8
let vth_na9 = @m.xna9.msky130_fd_pr__nfet_01v8[vth]
let id_na9 = @m.xna9.msky130_fd_pr__nfet_01v8[id]
let gm_na9 = @m.xna9.msky130_fd_pr__nfet_01v8[gm]
print vth_na9 id_na9 gm_na9
let vth_na10 = @m.xna10.msky130_fd_pr__nfet_01v8[vth]
let id_na10 = @m.xna10.msky130_fd_pr__nfet_01v8[id]
let gm_na10 = @m.xna10.msky130_fd_pr__nfet_01v8[gm]
print vth_na10 id_na10 gm_na10
let vth_na11 = @m.xna11.msky130_fd_pr__nfet_01v8[vth]
let id_na11 = @m.xna11.msky130_fd_pr__nfet_01v8[id]
let gm_na11 = @m.xna11.msky130_fd_pr__nfet_01v8[gm]
print vth_na11 id_na11 gm_na11
let vth_na12 = @m.xna12.msky130_fd_pr__nfet_01v8[vth]
let id_na12 = @m.xna12.msky130_fd_pr__nfet_01v8[id]
let gm_na12 = @m.xna12.msky130_fd_pr__nfet_01v8[gm]
print vth_na12 id_na12 gm_na12
let vth_nb1 = @m.xnb1.msky130_fd_pr__nfet_01v8[vth]
let id_nb1 = @m.xnb1.msky130_fd_pr__nfet_01v8[id]
let gm_nb1 = @m.xnb1.msky130_fd_pr__nfet_01v8[gm]
print vth_nb1 id_nb1 gm_nb1
let vth_nb2 = @m.xnb2.msky130_fd_pr__nfet_01v8[vth]
let id_nb2 = @m.xnb2.msky130_fd_pr__nfet_01v8[id]
let gm_nb2 = @m.xnb2.msky130_fd_pr__nfet_01v8[gm]
print vth_nb2 id_nb2 gm_nb2
let vth_nb3 = @m.xnb3.msky130_fd_pr__nfet_01v8[vth]
let id_nb3 = @m.xnb3.msky130_fd_pr__nfet_01v8[id]
let gm_nb3 = @m.xnb3.msky130_fd_pr__nfet_01v8[gm]
print vth_nb3 id_nb3 gm_nb3
let vth_nb4 = @m.xnb4.msky130_fd_pr__nfet_01v8[vth]
let id_nb4 = @m.xnb4.msky130_fd_pr__nfet_01v8[id]
let gm_nb4 = @m.xnb4.msky130_fd_pr__nfet_01v8[gm]
print vth_nb4 id_nb4 gm_nb4
let vth_nb5 = @m.xnb5.msky130_fd_pr__nfet_01v8[vth]
let id_nb5 = @m.xnb5.msky130_fd_pr__nfet_01v8[id]
let gm_nb5 = @m.xnb5.msky130_fd_pr__nfet_01v8[gm]
print vth_nb5 id_nb5 gm_nb5
let vth_nb6 = @m.xnb6.msky130_fd_pr__nfet_01v8[vth]
let id_nb6 = @m.xnb6.msky130_fd_pr__nfet_01v8[id]
let gm_nb6 = @m.xnb6.msky130_fd_pr__nfet_01v8[gm]
print vth_nb6 id_nb6 gm_nb6
let vth_nb7 = @m.xnb7.msky130_fd_pr__nfet_01v8[vth]
let id_nb7 = @m.xnb7.msky130_fd_pr__nfet_01v8[id]
let gm_nb7 = @m.xnb7.msky130_fd_pr__nfet_01v8[gm]
print vth_nb7 id_nb7 gm_nb7
let vth_nb8 = @m.xnb8.msky130_fd_pr__nfet_01v8[vth]
let id_nb8 = @m.xnb8.msky130_fd_pr__nfet_01v8[id]
let gm_nb8 = @m.xnb8.msky130_fd_pr__nfet_01v8[gm]
print vth_nb8 id_nb8 gm_nb8
let vth_nb9 = @m.xnb9.msky130_fd_pr__nfet_01v8[vth]
let id_nb9 = @m.xnb9.msky130_fd_pr__nfet_01v8[id]
let gm_nb9 = @m.xnb9.msky130_fd_pr__nfet_01v8[gm]
print vth_nb9 id_nb9 gm_nb9
let vth_nb10 = @m.xnb10.msky130_fd_pr__nfet_01v8[vth]
let id_nb10 = @m.xnb10.msky130_fd_pr__nfet_01v8[id]
let gm_nb10 = @m.xnb10.msky130_fd_pr__nfet_01v8[gm]
print vth_nb10 id_nb10 gm_nb10
let vth_nb11 = @m.xnb11.msky130_fd_pr__nfet_01v8[vth]
let id_nb11 = @m.xnb11.msky130_fd_pr__nfet_01v8[id]
let gm_nb11 = @m.xnb11.msky130_fd_pr__nfet_01v8[gm]
print vth_nb11 id_nb11 gm_nb11
let vth_nb12 = @m.xnb12.msky130_fd_pr__nfet_01v8[vth]
let id_nb12 = @m.xnb12.msky130_fd_pr__nfet_01v8[id]
let gm_nb12 = @m.xnb12.msky130_fd_pr__nfet_01v8[gm]
print vth_nb12 id_nb12 gm_nb12
let vth_pa1 = @m.xpa1.msky130_fd_pr__pfet_01v8[vth]
let id_pa1 = @m.xpa1.msky130_fd_pr__pfet_01v8[id]
let gm_pa1 = @m.xpa1.msky130_fd_pr__pfet_01v8[gm]
print vth_pa1 id_pa1 gm_pa1
let vth_pa2 = @m.xpa2.msky130_fd_pr__pfet_01v8[vth]
let id_pa2 = @m.xpa2.msky130_fd_pr__pfet_01v8[id]
let gm_pa2 = @m.xpa2.msky130_fd_pr__pfet_01v8[gm]
print vth_pa2 id_pa2 gm_pa2
let vth_pa3 = @m.xpa3.msky130_fd_pr__pfet_01v8[vth]
let id_pa3 = @m.xpa3.msky130_fd_pr__pfet_01v8[id]
let gm_pa3 = @m.xpa3.msky130_fd_pr__pfet_01v8[gm]
print vth_pa3 id_pa3 gm_pa3
let vth_pa4 = @m.xpa4.msky130_fd_pr__pfet_01v8[vth]
let id_pa4 = @m.xpa4.msky130_fd_pr__pfet_01v8[id]
let gm_pa4 = @m.xpa4.msky130_fd_pr__pfet_01v8[gm]
print vth_pa4 id_pa4 gm_pa4
let vth_pa5 = @m.xpa5.msky130_fd_pr__pfet_01v8[vth]
let id_pa5 = @m.xpa5.msky130_fd_pr__pfet_01v8[id]
let gm_pa5 = @m.xpa5.msky130_fd_pr__pfet_01v8[gm]
print vth_pa5 id_pa5 gm_pa5
let vth_pa6 = @m.xpa6.msky130_fd_pr__pfet_01v8[vth]
let id_pa6 = @m.xpa6.msky130_fd_pr__pfet_01v8[id]
let gm_pa6 = @m.xpa6.msky130_fd_pr__pfet_01v8[gm]
print vth_pa6 id_pa6 gm_pa6
let vth_pa7 = @m.xpa7.msky130_fd_pr__pfet_01v8[vth]
let id_pa7 = @m.xpa7.msky130_fd_pr__pfet_01v8[id]
let gm_pa7 = @m.xpa7.msky130_fd_pr__pfet_01v8[gm]
print vth_pa7 id_pa7 gm_pa7
let vth_pa8 = @m.xpa8.msky130_fd_pr__pfet_01v8[vth]
let id_pa8 = @m.xpa8.msky130_fd_pr__pfet_01v8[id]
let gm_pa8 = @m.xpa8.msky130_fd_pr__pfet_01v8[gm]
print vth_pa8 id_pa8 gm_pa8
let vth_pa9 = @m.xpa9.msky130_fd_pr__pfet_01v8[vth]
let id_pa9 = @m.xpa9.msky130_fd_pr__pfet_01v8[id]
let gm_pa9 = @m.xpa9.msky130_fd_pr__pfet_01v8[gm]
print vth_pa9 id_pa9 gm_pa9
let vth_pa10 = @m.xpa10.msky130_fd_pr__pfet_01v8[vth]
let id_pa10 = @m.xpa10.msky130_fd_pr__pfet_01v8[id]
let gm_pa10 = @m.xpa10.msky130_fd_pr__pfet_01v8[gm]
print vth_pa10 id_pa10 gm_pa10
let vth_pa11 = @m.xpa11.msky130_fd_pr__pfet_01v8[vth]
let id_pa11 = @m.xpa11.msky130_fd_pr__pfet_01v8[id]
let gm_pa11 = @m.xpa11.msky130_fd_pr__pfet_01v8[gm]
print vth_pa11 id_pa11 gm_pa11
let vth_pa12 = @m.xpa12.msky130_fd_pr__pfet_01v8[vth]
let id_pa12 = @m.xpa12.msky130_fd_pr__pfet_01v8[id]
let gm_pa12 = @m.xpa12.msky130_fd_pr__pfet_01v8[gm]
print vth_pa12 id_pa12 gm_pa12
let vth_pb1 = @m.xpb1.msky130_fd_pr__pfet_01v8[vth]
let id_pb1 = @m.xpb1.msky130_fd_pr__pfet_01v8[id]
let gm_pb1 = @m.xpb1.msky130_fd_pr__pfet_01v8[gm]
print vth_pb1 id_pb1 gm_pb1
let vth_pb2 = @m.xpb2.msky130_fd_pr__pfet_01v8[vth]
let id_pb2 = @m.xpb2.msky130_fd_pr__pfet_01v8[id]
let gm_pb2 = @m.xpb2.msky130_fd_pr__pfet_01v8[gm]
print vth_pb2 id_pb2 gm_pb2
let vth_pb3 = @m.xpb3.msky130_fd_pr__pfet_01v8[vth]
let id_pb3 = @m.xpb3.msky130_fd_pr__pfet_01v8[id]
let gm_pb3 = @m.xpb3.msky130_fd_pr__pfet_01v8[gm]
print vth_pb3 id_pb3 gm_pb3
let vth_pb4 = @m.xpb4.msky130_fd_pr__pfet_01v8[vth]
let id_pb4 = @m.xpb4.msky130_fd_pr__pfet_01v8[id]
let gm_pb4 = @m.xpb4.msky130_fd_pr__pfet_01v8[gm]
print vth_pb4 id_pb4 gm_pb4
let vth_pb5 = @m.xpb5.msky130_fd_pr__pfet_01v8[vth]
let id_pb5 = @m.xpb5.msky130_fd_pr__pfet_01v8[id]
let gm_pb5 = @m.xpb5.msky130_fd_pr__pfet_01v8[gm]
print vth_pb5 id_pb5 gm_pb5
let vth_pb6 = @m.xpb6.msky130_fd_pr__pfet_01v8[vth]
let id_pb6 = @m.xpb6.msky130_fd_pr__pfet_01v8[id]
let gm_pb6 = @m.xpb6.msky130_fd_pr__pfet_01v8[gm]
print vth_pb6 id_pb6 gm_pb6
let vth_pb7 = @m.xpb7.msky130_fd_pr__pfet_01v8[vth]
let id_pb7 = @m.xpb7.msky130_fd_pr__pfet_01v8[id]
let gm_pb7 = @m.xpb7.msky130_fd_pr__pfet_01v8[gm]
print vth_pb7 id_pb7 gm_pb7
let vth_pb8 = @m.xpb8.msky130_fd_pr__pfet_01v8[vth]
let id_pb8 = @m.xpb8.msky130_fd_pr__pfet_01v8[id]
let gm_pb8 = @m.xpb8.msky130_fd_pr__pfet_01v8[gm]
print vth_pb8 id_pb8 gm_pb8
let vth_pb9 = @m.xpb9.msky130_fd_pr__pfet_01v8[vth]
let id_pb9 = @m.xpb9.msky130_fd_pr__pfet_01v8[id]
let gm_pb9 = @m.xpb9.msky130_fd_pr__pfet_01v8[gm]
print vth_pb9 id_pb9 gm_pb9
let vth_pb10 = @m.xpb10.msky130_fd_pr__pfet_01v8[vth]
let id_pb10 = @m.xpb10.msky130_fd_pr__pfet_01v8[id]
let gm_pb10 = @m.xpb10.msky130_fd_pr__pfet_01v8[gm]
print vth_pb10 id_pb10 gm_pb10
let vth_pb11 = @m.xpb11.msky130_fd_pr__pfet_01v8[vth]
let id_pb11 = @m.xpb11.msky130_fd_pr__pfet_01v8[id]
let gm_pb11 = @m.xpb11.msky130_fd_pr__pfet_01v8[gm]
print vth_pb11 id_pb11 gm_pb11
let vth_pb12 = @m.xpb12.msky130_fd_pr__pfet_01v8[vth]
let id_pb12 = @m.xpb12.msky130_fd_pr__pfet_01v8[id]
let gm_pb12 = @m.xpb12.msky130_fd_pr__pfet_01v8[gm]
print vth_pb12 id_pb12 gm_pb12
let vth_ns1 = @m.xns1.msky130_fd_pr__nfet_01v8[vth]
let id_ns1 = @m.xns1.msky130_fd_pr__nfet_01v8[id]
let gm_ns1 = @m.xns1.msky130_fd_pr__nfet_01v8[gm]
print vth_ns1 id_ns1 gm_ns1
let vth_ns2 = @m.xns2.msky130_fd_pr__nfet_01v8[vth]
let id_ns2 = @m.xns2.msky130_fd_pr__nfet_01v8[id]
let gm_ns2 = @m.xns2.msky130_fd_pr__nfet_01v8[gm]
print vth_ns2 id_ns2 gm_ns2
let vth_ns3 = @m.xns3.msky130_fd_pr__nfet_01v8[vth]
let id_ns3 = @m.xns3.msky130_fd_pr__nfet_01v8[id]
let gm_ns3 = @m.xns3.msky130_fd_pr__nfet_01v8[gm]
print vth_ns3 id_ns3 gm_ns3
let vth_ns4 = @m.xns4.msky130_fd_pr__nfet_01v8[vth]
let id_ns4 = @m.xns4.msky130_fd_pr__nfet_01v8[id]
let gm_ns4 = @m.xns4.msky130_fd_pr__nfet_01v8[gm]
print vth_ns4 id_ns4 gm_ns4
let vth_ns5 = @m.xns5.msky130_fd_pr__nfet_01v8[vth]
let id_ns5 = @m.xns5.msky130_fd_pr__nfet_01v8[id]
let gm_ns5 = @m.xns5.msky130_fd_pr__nfet_01v8[gm]
print vth_ns5 id_ns5 gm_ns5
let vth_ns6 = @m.xns6.msky130_fd_pr__nfet_01v8[vth]
let id_ns6 = @m.xns6.msky130_fd_pr__nfet_01v8[id]
let gm_ns6 = @m.xns6.msky130_fd_pr__nfet_01v8[gm]
print vth_ns6 id_ns6 gm_ns6
let vth_ns7 = @m.xns7.msky130_fd_pr__nfet_01v8[vth]
let id_ns7 = @m.xns7.msky130_fd_pr__nfet_01v8[id]
let gm_ns7 = @m.xns7.msky130_fd_pr__nfet_01v8[gm]
print vth_ns7 id_ns7 gm_ns7
let vth_ns8 = @m.xns8.msky130_fd_pr__nfet_01v8[vth]
let id_ns8 = @m.xns8.msky130_fd_pr__nfet_01v8[id]
let gm_ns8 = @m.xns8.msky130_fd_pr__nfet_01v8[gm]
print vth_ns8 id_ns8 gm_ns8
let vth_ns9 = @m.xns9.msky130_fd_pr__nfet_01v8[vth]
let id_ns9 = @m.xns9.msky130_fd_pr__nfet_01v8[id]
let gm_ns9 = @m.xns9.msky130_fd_pr__nfet_01v8[gm]
print vth_ns9 id_ns9 gm_ns9
let vth_ns10 = @m.xns10.msky130_fd_pr__nfet_01v8[vth]
let id_ns10 = @m.xns10.msky130_fd_pr__nfet_01v8[id]
let gm_ns10 = @m.xns10.msky130_fd_pr__nfet_01v8[gm]
print vth_ns10 id_ns10 gm_ns10
let vth_ns11 = @m.xns11.msky130_fd_pr__nfet_01v8[vth]
let id_ns11 = @m.xns11.msky130_fd_pr__nfet_01v8[id]
let gm_ns11 = @m.xns11.msky130_fd_pr__nfet_01v8[gm]
print vth_ns11 id_ns11 gm_ns11
let vth_ns12 = @m.xns12.msky130_fd_pr__nfet_01v8[vth]
let id_ns12 = @m.xns12.msky130_fd_pr__nfet_01v8[id]
let gm_ns12 = @m.xns12.msky130_fd_pr__nfet_01v8[gm]
print vth_ns12 id_ns12 gm_ns12
let vth_ps1 = @m.xps1.msky130_fd_pr__pfet_01v8[vth]
let id_ps1 = @m.xps1.msky130_fd_pr__pfet_01v8[id]
let gm_ps1 = @m.xps1.msky130_fd_pr__pfet_01v8[gm]
print vth_ps1 id_ps1 gm_ps1
let vth_ps2 = @m.xps2.msky130_fd_pr__pfet_01v8[vth]
let id_ps2 = @m.xps2.msky130_fd_pr__pfet_01v8[id]
let gm_ps2 = @m.xps2.msky130_fd_pr__pfet_01v8[gm]
print vth_ps2 id_ps2 gm_ps2
let vth_ps3 = @m.xps3.msky130_fd_pr__pfet_01v8[vth]
let id_ps3 = @m.xps3.msky130_fd_pr__pfet_01v8[id]
let gm_ps3 = @m.xps3.msky130_fd_pr__pfet_01v8[gm]
print vth_ps3 id_ps3 gm_ps3
let vth_ps4 = @m.xps4.msky130_fd_pr__pfet_01v8[vth]
let id_ps4 = @m.xps4.msky130_fd_pr__pfet_01v8[id]
let gm_ps4 = @m.xps4.msky130_fd_pr__pfet_01v8[gm]
print vth_ps4 id_ps4 gm_ps4
let vth_ps5 = @m.xps5.msky130_fd_pr__pfet_01v8[vth]
let id_ps5 = @m.xps5.msky130_fd_pr__pfet_01v8[id]
let gm_ps5 = @m.xps5.msky130_fd_pr__pfet_01v8[gm]
print vth_ps5 id_ps5 gm_ps5
let vth_ps6 = @m.xps6.msky130_fd_pr__pfet_01v8[vth]
let id_ps6 = @m.xps6.msky130_fd_pr__pfet_01v8[id]
let gm_ps6 = @m.xps6.msky130_fd_pr__pfet_01v8[gm]
print vth_ps6 id_ps6 gm_ps6
let vth_ps7 = @m.xps7.msky130_fd_pr__pfet_01v8[vth]
let id_ps7 = @m.xps7.msky130_fd_pr__pfet_01v8[id]
let gm_ps7 = @m.xps7.msky130_fd_pr__pfet_01v8[gm]
print vth_ps7 id_ps7 gm_ps7
let vth_ps8 = @m.xps8.msky130_fd_pr__pfet_01v8[vth]
let id_ps8 = @m.xps8.msky130_fd_pr__pfet_01v8[id]
let gm_ps8 = @m.xps8.msky130_fd_pr__pfet_01v8[gm]
print vth_ps8 id_ps8 gm_ps8
let vth_ps9 = @m.xps9.msky130_fd_pr__pfet_01v8[vth]
let id_ps9 = @m.xps9.msky130_fd_pr__pfet_01v8[id]
let gm_ps9 = @m.xps9.msky130_fd_pr__pfet_01v8[gm]
print vth_ps9 id_ps9 gm_ps9
let vth_ps10 = @m.xps10.msky130_fd_pr__pfet_01v8[vth]
let id_ps10 = @m.xps10.msky130_fd_pr__pfet_01v8[id]
let gm_ps10 = @m.xps10.msky130_fd_pr__pfet_01v8[gm]
print vth_ps10 id_ps10 gm_ps10
let vth_ps11 = @m.xps11.msky130_fd_pr__pfet_01v8[vth]
let id_ps11 = @m.xps11.msky130_fd_pr__pfet_01v8[id]
let gm_ps11 = @m.xps11.msky130_fd_pr__pfet_01v8[gm]
print vth_ps11 id_ps11 gm_ps11
let vth_ps12 = @m.xps12.msky130_fd_pr__pfet_01v8[vth]
let id_ps12 = @m.xps12.msky130_fd_pr__pfet_01v8[id]
let gm_ps12 = @m.xps12.msky130_fd_pr__pfet_01v8[gm]
print vth_ps12 id_ps12 gm_ps12
.endc
.end

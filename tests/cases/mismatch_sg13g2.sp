* mismatch draws of single sg13g2 transistors, twelve copies in each group
vgn gn 0 0.45
vdn dn 0 0.6
vgp gp 0 -0.55
vdp dp 0 -0.6

xna1 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna2 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna3 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna4 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna5 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna6 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna7 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna8 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna9 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna10 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna11 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xna12 dn gn 0 0 sg13_lv_nmos w=8u l=1u ng=2

xnb1 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb2 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb3 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb4 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb5 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb6 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb7 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb8 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb9 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb10 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb11 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4
xnb12 dn gn 0 0 sg13_lv_nmos w=16u l=2u ng=4

xpa1 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa2 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa3 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa4 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa5 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa6 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa7 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa8 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa9 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa10 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa11 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2
xpa12 dp gp 0 0 sg13_lv_pmos w=8u l=1u ng=2

xpb1 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb2 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb3 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb4 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb5 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb6 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb7 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb8 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb9 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb10 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb11 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4
xpb12 dp gp 0 0 sg13_lv_pmos w=16u l=2u ng=4

xns1 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns2 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns3 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns4 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns5 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns6 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns7 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns8 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns9 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns10 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns11 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xns12 dn gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

xps1 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps2 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps3 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps4 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps5 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps6 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps7 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps8 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps9 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps10 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps11 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1
xps12 dp gp 0 0 sg13_lv_pmos w=4u l=0.13u ng=1

.control
set numdgt=12
op
let vth_na1 = @n.xna1.nsg13_lv_nmos[vth]
let id_na1 = @n.xna1.nsg13_lv_nmos[ids]
let gm_na1 = @n.xna1.nsg13_lv_nmos[gm]
print vth_na1 id_na1 gm_na1
let vth_na2 = @n.xna2.nsg13_lv_nmos[vth]
let id_na2 = @n.xna2.nsg13_lv_nmos[ids]
let gm_na2 = @n.xna2.nsg13_lv_nmos[gm]
print vth_na2 id_na2 gm_na2
let vth_na3 = @n.xna3.nsg13_lv_nmos[vth]
let id_na3 = @n.xna3.nsg13_lv_nmos[ids]
let gm_na3 = @n.xna3.nsg13_lv_nmos[gm]
print vth_na3 id_na3 gm_na3
let vth_na4 = @n.xna4.nsg13_lv_nmos[vth]
let id_na4 = @n.xna4.nsg13_lv_nmos[ids]
let gm_na4 = @n.xna4.nsg13_lv_nmos[gm]
print vth_na4 id_na4 gm_na4
let vth_na5 = @n.xna5.nsg13_lv_nmos[vth]
let id_na5 = @n.xna5.nsg13_lv_nmos[ids]
let gm_na5 = @n.xna5.nsg13_lv_nmos[gm]
print vth_na5 id_na5 gm_na5
let vth_na6 = @n.xna6.nsg13_lv_nmos[vth]
let id_na6 = @n.xna6.nsg13_lv_nmos[ids]
let gm_na6 = @n.xna6.nsg13_lv_nmos[gm]
print vth_na6 id_na6 gm_na6
let vth_na7 = @n.xna7.nsg13_lv_nmos[vth]
let id_na7 = @n.xna7.nsg13_lv_nmos[ids]
let gm_na7 = @n.xna7.nsg13_lv_nmos[gm]
print vth_na7 id_na7 gm_na7
let vth_na8 = @n.xna8.nsg13_lv_nmos[vth]
let id_na8 = @n.xna8.nsg13_lv_nmos[ids]
let gm_na8 = @n.xna8.nsg13_lv_nmos[gm]
print vth_na8 id_na8 gm_na8
let vth_na9 = @n.xna9.nsg13_lv_nmos[vth]
let id_na9 = @n.xna9.nsg13_lv_nmos[ids]
let gm_na9 = @n.xna9.nsg13_lv_nmos[gm]
print vth_na9 id_na9 gm_na9
let vth_na10 = @n.xna10.nsg13_lv_nmos[vth]
let id_na10 = @n.xna10.nsg13_lv_nmos[ids]
let gm_na10 = @n.xna10.nsg13_lv_nmos[gm]
print vth_na10 id_na10 gm_na10
let vth_na11 = @n.xna11.nsg13_lv_nmos[vth]
let id_na11 = @n.xna11.nsg13_lv_nmos[ids]
let gm_na11 = @n.xna11.nsg13_lv_nmos[gm]
print vth_na11 id_na11 gm_na11
let vth_na12 = @n.xna12.nsg13_lv_nmos[vth]
let id_na12 = @n.xna12.nsg13_lv_nmos[ids]
let gm_na12 = @n.xna12.nsg13_lv_nmos[gm]
print vth_na12 id_na12 gm_na12
let vth_nb1 = @n.xnb1.nsg13_lv_nmos[vth]
let id_nb1 = @n.xnb1.nsg13_lv_nmos[ids]
let gm_nb1 = @n.xnb1.nsg13_lv_nmos[gm]
print vth_nb1 id_nb1 gm_nb1
let vth_nb2 = @n.xnb2.nsg13_lv_nmos[vth]
let id_nb2 = @n.xnb2.nsg13_lv_nmos[ids]
let gm_nb2 = @n.xnb2.nsg13_lv_nmos[gm]
print vth_nb2 id_nb2 gm_nb2
let vth_nb3 = @n.xnb3.nsg13_lv_nmos[vth]
let id_nb3 = @n.xnb3.nsg13_lv_nmos[ids]
let gm_nb3 = @n.xnb3.nsg13_lv_nmos[gm]
print vth_nb3 id_nb3 gm_nb3
let vth_nb4 = @n.xnb4.nsg13_lv_nmos[vth]
let id_nb4 = @n.xnb4.nsg13_lv_nmos[ids]
let gm_nb4 = @n.xnb4.nsg13_lv_nmos[gm]
print vth_nb4 id_nb4 gm_nb4
let vth_nb5 = @n.xnb5.nsg13_lv_nmos[vth]
let id_nb5 = @n.xnb5.nsg13_lv_nmos[ids]
let gm_nb5 = @n.xnb5.nsg13_lv_nmos[gm]
print vth_nb5 id_nb5 gm_nb5
let vth_nb6 = @n.xnb6.nsg13_lv_nmos[vth]
let id_nb6 = @n.xnb6.nsg13_lv_nmos[ids]
let gm_nb6 = @n.xnb6.nsg13_lv_nmos[gm]
print vth_nb6 id_nb6 gm_nb6
let vth_nb7 = @n.xnb7.nsg13_lv_nmos[vth]
let id_nb7 = @n.xnb7.nsg13_lv_nmos[ids]
let gm_nb7 = @n.xnb7.nsg13_lv_nmos[gm]
print vth_nb7 id_nb7 gm_nb7
let vth_nb8 = @n.xnb8.nsg13_lv_nmos[vth]
let id_nb8 = @n.xnb8.nsg13_lv_nmos[ids]
let gm_nb8 = @n.xnb8.nsg13_lv_nmos[gm]
print vth_nb8 id_nb8 gm_nb8
let vth_nb9 = @n.xnb9.nsg13_lv_nmos[vth]
let id_nb9 = @n.xnb9.nsg13_lv_nmos[ids]
let gm_nb9 = @n.xnb9.nsg13_lv_nmos[gm]
print vth_nb9 id_nb9 gm_nb9
let vth_nb10 = @n.xnb10.nsg13_lv_nmos[vth]
let id_nb10 = @n.xnb10.nsg13_lv_nmos[ids]
let gm_nb10 = @n.xnb10.nsg13_lv_nmos[gm]
print vth_nb10 id_nb10 gm_nb10
let vth_nb11 = @n.xnb11.nsg13_lv_nmos[vth]
let id_nb11 = @n.xnb11.nsg13_lv_nmos[ids]
let gm_nb11 = @n.xnb11.nsg13_lv_nmos[gm]
print vth_nb11 id_nb11 gm_nb11
let vth_nb12 = @n.xnb12.nsg13_lv_nmos[vth]
let id_nb12 = @n.xnb12.nsg13_lv_nmos[ids]
let gm_nb12 = @n.xnb12.nsg13_lv_nmos[gm]
print vth_nb12 id_nb12 gm_nb12
let vth_pa1 = @n.xpa1.nsg13_lv_pmos[vth]
let id_pa1 = @n.xpa1.nsg13_lv_pmos[ids]
let gm_pa1 = @n.xpa1.nsg13_lv_pmos[gm]
print vth_pa1 id_pa1 gm_pa1
let vth_pa2 = @n.xpa2.nsg13_lv_pmos[vth]
let id_pa2 = @n.xpa2.nsg13_lv_pmos[ids]
let gm_pa2 = @n.xpa2.nsg13_lv_pmos[gm]
print vth_pa2 id_pa2 gm_pa2
let vth_pa3 = @n.xpa3.nsg13_lv_pmos[vth]
let id_pa3 = @n.xpa3.nsg13_lv_pmos[ids]
let gm_pa3 = @n.xpa3.nsg13_lv_pmos[gm]
print vth_pa3 id_pa3 gm_pa3
let vth_pa4 = @n.xpa4.nsg13_lv_pmos[vth]
let id_pa4 = @n.xpa4.nsg13_lv_pmos[ids]
let gm_pa4 = @n.xpa4.nsg13_lv_pmos[gm]
print vth_pa4 id_pa4 gm_pa4
let vth_pa5 = @n.xpa5.nsg13_lv_pmos[vth]
let id_pa5 = @n.xpa5.nsg13_lv_pmos[ids]
let gm_pa5 = @n.xpa5.nsg13_lv_pmos[gm]
print vth_pa5 id_pa5 gm_pa5
let vth_pa6 = @n.xpa6.nsg13_lv_pmos[vth]
let id_pa6 = @n.xpa6.nsg13_lv_pmos[ids]
let gm_pa6 = @n.xpa6.nsg13_lv_pmos[gm]
print vth_pa6 id_pa6 gm_pa6
let vth_pa7 = @n.xpa7.nsg13_lv_pmos[vth]
let id_pa7 = @n.xpa7.nsg13_lv_pmos[ids]
let gm_pa7 = @n.xpa7.nsg13_lv_pmos[gm]
print vth_pa7 id_pa7 gm_pa7
let vth_pa8 = @n.xpa8.nsg13_lv_pmos[vth]
let id_pa8 = @n.xpa8.nsg13_lv_pmos[ids]
let gm_pa8 = @n.xpa8.nsg13_lv_pmos[gm]
print vth_pa8 id_pa8 gm_pa8
let vth_pa9 = @n.xpa9.nsg13_lv_pmos[vth]
let id_pa9 = @n.xpa9.nsg13_lv_pmos[ids]
let gm_pa9 = @n.xpa9.nsg13_lv_pmos[gm]
print vth_pa9 id_pa9 gm_pa9
let vth_pa10 = @n.xpa10.nsg13_lv_pmos[vth]
let id_pa10 = @n.xpa10.nsg13_lv_pmos[ids]
let gm_pa10 = @n.xpa10.nsg13_lv_pmos[gm]
print vth_pa10 id_pa10 gm_pa10
let vth_pa11 = @n.xpa11.nsg13_lv_pmos[vth]
let id_pa11 = @n.xpa11.nsg13_lv_pmos[ids]
let gm_pa11 = @n.xpa11.nsg13_lv_pmos[gm]
print vth_pa11 id_pa11 gm_pa11
let vth_pa12 = @n.xpa12.nsg13_lv_pmos[vth]
let id_pa12 = @n.xpa12.nsg13_lv_pmos[ids]
let gm_pa12 = @n.xpa12.nsg13_lv_pmos[gm]
print vth_pa12 id_pa12 gm_pa12
let vth_pb1 = @n.xpb1.nsg13_lv_pmos[vth]
let id_pb1 = @n.xpb1.nsg13_lv_pmos[ids]
let gm_pb1 = @n.xpb1.nsg13_lv_pmos[gm]
print vth_pb1 id_pb1 gm_pb1
let vth_pb2 = @n.xpb2.nsg13_lv_pmos[vth]
let id_pb2 = @n.xpb2.nsg13_lv_pmos[ids]
let gm_pb2 = @n.xpb2.nsg13_lv_pmos[gm]
print vth_pb2 id_pb2 gm_pb2
let vth_pb3 = @n.xpb3.nsg13_lv_pmos[vth]
let id_pb3 = @n.xpb3.nsg13_lv_pmos[ids]
let gm_pb3 = @n.xpb3.nsg13_lv_pmos[gm]
print vth_pb3 id_pb3 gm_pb3
let vth_pb4 = @n.xpb4.nsg13_lv_pmos[vth]
let id_pb4 = @n.xpb4.nsg13_lv_pmos[ids]
let gm_pb4 = @n.xpb4.nsg13_lv_pmos[gm]
print vth_pb4 id_pb4 gm_pb4
let vth_pb5 = @n.xpb5.nsg13_lv_pmos[vth]
let id_pb5 = @n.xpb5.nsg13_lv_pmos[ids]
let gm_pb5 = @n.xpb5.nsg13_lv_pmos[gm]
print vth_pb5 id_pb5 gm_pb5
let vth_pb6 = @n.xpb6.nsg13_lv_pmos[vth]
let id_pb6 = @n.xpb6.nsg13_lv_pmos[ids]
let gm_pb6 = @n.xpb6.nsg13_lv_pmos[gm]
print vth_pb6 id_pb6 gm_pb6
let vth_pb7 = @n.xpb7.nsg13_lv_pmos[vth]
let id_pb7 = @n.xpb7.nsg13_lv_pmos[ids]
let gm_pb7 = @n.xpb7.nsg13_lv_pmos[gm]
print vth_pb7 id_pb7 gm_pb7
let vth_pb8 = @n.xpb8.nsg13_lv_pmos[vth]
let id_pb8 = @n.xpb8.nsg13_lv_pmos[ids]
let gm_pb8 = @n.xpb8.nsg13_lv_pmos[gm]
print vth_pb8 id_pb8 gm_pb8
let vth_pb9 = @n.xpb9.nsg13_lv_pmos[vth]
let id_pb9 = @n.xpb9.nsg13_lv_pmos[ids]
let gm_pb9 = @n.xpb9.nsg13_lv_pmos[gm]
print vth_pb9 id_pb9 gm_pb9
let vth_pb10 = @n.xpb10.nsg13_lv_pmos[vth]
let id_pb10 = @n.xpb10.nsg13_lv_pmos[ids]
let gm_pb10 = @n.xpb10.nsg13_lv_pmos[gm]
print vth_pb10 id_pb10 gm_pb10
let vth_pb11 = @n.xpb11.nsg13_lv_pmos[vth]
let id_pb11 = @n.xpb11.nsg13_lv_pmos[ids]
let gm_pb11 = @n.xpb11.nsg13_lv_pmos[gm]
print vth_pb11 id_pb11 gm_pb11
let vth_pb12 = @n.xpb12.nsg13_lv_pmos[vth]
let id_pb12 = @n.xpb12.nsg13_lv_pmos[ids]
let gm_pb12 = @n.xpb12.nsg13_lv_pmos[gm]
print vth_pb12 id_pb12 gm_pb12
let vth_ns1 = @n.xns1.nsg13_lv_nmos[vth]
let id_ns1 = @n.xns1.nsg13_lv_nmos[ids]
let gm_ns1 = @n.xns1.nsg13_lv_nmos[gm]
print vth_ns1 id_ns1 gm_ns1
let vth_ns2 = @n.xns2.nsg13_lv_nmos[vth]
let id_ns2 = @n.xns2.nsg13_lv_nmos[ids]
let gm_ns2 = @n.xns2.nsg13_lv_nmos[gm]
print vth_ns2 id_ns2 gm_ns2
let vth_ns3 = @n.xns3.nsg13_lv_nmos[vth]
let id_ns3 = @n.xns3.nsg13_lv_nmos[ids]
let gm_ns3 = @n.xns3.nsg13_lv_nmos[gm]
print vth_ns3 id_ns3 gm_ns3
let vth_ns4 = @n.xns4.nsg13_lv_nmos[vth]
let id_ns4 = @n.xns4.nsg13_lv_nmos[ids]
let gm_ns4 = @n.xns4.nsg13_lv_nmos[gm]
print vth_ns4 id_ns4 gm_ns4
let vth_ns5 = @n.xns5.nsg13_lv_nmos[vth]
let id_ns5 = @n.xns5.nsg13_lv_nmos[ids]
let gm_ns5 = @n.xns5.nsg13_lv_nmos[gm]
print vth_ns5 id_ns5 gm_ns5
let vth_ns6 = @n.xns6.nsg13_lv_nmos[vth]
let id_ns6 = @n.xns6.nsg13_lv_nmos[ids]
let gm_ns6 = @n.xns6.nsg13_lv_nmos[gm]
print vth_ns6 id_ns6 gm_ns6
let vth_ns7 = @n.xns7.nsg13_lv_nmos[vth]
let id_ns7 = @n.xns7.nsg13_lv_nmos[ids]
let gm_ns7 = @n.xns7.nsg13_lv_nmos[gm]
print vth_ns7 id_ns7 gm_ns7
let vth_ns8 = @n.xns8.nsg13_lv_nmos[vth]
let id_ns8 = @n.xns8.nsg13_lv_nmos[ids]
let gm_ns8 = @n.xns8.nsg13_lv_nmos[gm]
print vth_ns8 id_ns8 gm_ns8
let vth_ns9 = @n.xns9.nsg13_lv_nmos[vth]
let id_ns9 = @n.xns9.nsg13_lv_nmos[ids]
let gm_ns9 = @n.xns9.nsg13_lv_nmos[gm]
print vth_ns9 id_ns9 gm_ns9
let vth_ns10 = @n.xns10.nsg13_lv_nmos[vth]
let id_ns10 = @n.xns10.nsg13_lv_nmos[ids]
let gm_ns10 = @n.xns10.nsg13_lv_nmos[gm]
print vth_ns10 id_ns10 gm_ns10
let vth_ns11 = @n.xns11.nsg13_lv_nmos[vth]
let id_ns11 = @n.xns11.nsg13_lv_nmos[ids]
let gm_ns11 = @n.xns11.nsg13_lv_nmos[gm]
print vth_ns11 id_ns11 gm_ns11
let vth_ns12 = @n.xns12.nsg13_lv_nmos[vth]
let id_ns12 = @n.xns12.nsg13_lv_nmos[ids]
let gm_ns12 = @n.xns12.nsg13_lv_nmos[gm]
print vth_ns12 id_ns12 gm_ns12
let vth_ps1 = @n.xps1.nsg13_lv_pmos[vth]
let id_ps1 = @n.xps1.nsg13_lv_pmos[ids]
let gm_ps1 = @n.xps1.nsg13_lv_pmos[gm]
print vth_ps1 id_ps1 gm_ps1
let vth_ps2 = @n.xps2.nsg13_lv_pmos[vth]
let id_ps2 = @n.xps2.nsg13_lv_pmos[ids]
let gm_ps2 = @n.xps2.nsg13_lv_pmos[gm]
print vth_ps2 id_ps2 gm_ps2
let vth_ps3 = @n.xps3.nsg13_lv_pmos[vth]
let id_ps3 = @n.xps3.nsg13_lv_pmos[ids]
let gm_ps3 = @n.xps3.nsg13_lv_pmos[gm]
print vth_ps3 id_ps3 gm_ps3
let vth_ps4 = @n.xps4.nsg13_lv_pmos[vth]
let id_ps4 = @n.xps4.nsg13_lv_pmos[ids]
let gm_ps4 = @n.xps4.nsg13_lv_pmos[gm]
print vth_ps4 id_ps4 gm_ps4
let vth_ps5 = @n.xps5.nsg13_lv_pmos[vth]
let id_ps5 = @n.xps5.nsg13_lv_pmos[ids]
let gm_ps5 = @n.xps5.nsg13_lv_pmos[gm]
print vth_ps5 id_ps5 gm_ps5
let vth_ps6 = @n.xps6.nsg13_lv_pmos[vth]
let id_ps6 = @n.xps6.nsg13_lv_pmos[ids]
let gm_ps6 = @n.xps6.nsg13_lv_pmos[gm]
print vth_ps6 id_ps6 gm_ps6
let vth_ps7 = @n.xps7.nsg13_lv_pmos[vth]
let id_ps7 = @n.xps7.nsg13_lv_pmos[ids]
let gm_ps7 = @n.xps7.nsg13_lv_pmos[gm]
print vth_ps7 id_ps7 gm_ps7
let vth_ps8 = @n.xps8.nsg13_lv_pmos[vth]
let id_ps8 = @n.xps8.nsg13_lv_pmos[ids]
let gm_ps8 = @n.xps8.nsg13_lv_pmos[gm]
print vth_ps8 id_ps8 gm_ps8
let vth_ps9 = @n.xps9.nsg13_lv_pmos[vth]
let id_ps9 = @n.xps9.nsg13_lv_pmos[ids]
let gm_ps9 = @n.xps9.nsg13_lv_pmos[gm]
print vth_ps9 id_ps9 gm_ps9
let vth_ps10 = @n.xps10.nsg13_lv_pmos[vth]
let id_ps10 = @n.xps10.nsg13_lv_pmos[ids]
let gm_ps10 = @n.xps10.nsg13_lv_pmos[gm]
print vth_ps10 id_ps10 gm_ps10
let vth_ps11 = @n.xps11.nsg13_lv_pmos[vth]
let id_ps11 = @n.xps11.nsg13_lv_pmos[ids]
let gm_ps11 = @n.xps11.nsg13_lv_pmos[gm]
print vth_ps11 id_ps11 gm_ps11
let vth_ps12 = @n.xps12.nsg13_lv_pmos[vth]
let id_ps12 = @n.xps12.nsg13_lv_pmos[ids]
let gm_ps12 = @n.xps12.nsg13_lv_pmos[gm]
print vth_ps12 id_ps12 gm_ps12
.endc
.end

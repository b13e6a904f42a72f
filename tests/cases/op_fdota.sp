fdota operating point of every transistor, drain current and gm/ID
* the surroundings of benches/ac.sp without the ac drive. Devices are named as ngspice
* flattens the kit's subcircuits, m.<instance path>.<model of the subcircuit>.
.param vdd=1.8
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias vdd ibias 10u
vref vcm 0 {vdd/2}
xdut vdd vss inp inn outp outn vcm ibias fdota
cloadp outp 0 2p
cloadn outn 0 2p
lfbp outn inp 1e9
lfbn outp inn 1e9
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

.control
op
let id_mb0_ua = 1e6*abs(@m.xdut.xmb0.msky130_fd_pr__nfet_01v8[id])
let gmid_mb0 = @m.xdut.xmb0.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xmb0.msky130_fd_pr__nfet_01v8[id])
let id_m5_ua = 1e6*abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id])
let gmid_m5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id])
let id_m1_ua = 1e6*abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id])
let gmid_m1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id])
let id_m2_ua = 1e6*abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id])
let gmid_m2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id])
let id_m3_ua = 1e6*abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[id])
let gmid_m3 = @m.xdut.xm3.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[id])
let id_m4_ua = 1e6*abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id])
let gmid_m4 = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id])
let id_m6a_ua = 1e6*abs(@m.xdut.xm6a.msky130_fd_pr__pfet_01v8[id])
let gmid_m6a = @m.xdut.xm6a.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xm6a.msky130_fd_pr__pfet_01v8[id])
let id_m6b_ua = 1e6*abs(@m.xdut.xm6b.msky130_fd_pr__pfet_01v8[id])
let gmid_m6b = @m.xdut.xm6b.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xm6b.msky130_fd_pr__pfet_01v8[id])
let id_m7a_ua = 1e6*abs(@m.xdut.xm7a.msky130_fd_pr__nfet_01v8[id])
let gmid_m7a = @m.xdut.xm7a.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm7a.msky130_fd_pr__nfet_01v8[id])
let id_m7b_ua = 1e6*abs(@m.xdut.xm7b.msky130_fd_pr__nfet_01v8[id])
let gmid_m7b = @m.xdut.xm7b.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm7b.msky130_fd_pr__nfet_01v8[id])
let id_m5c_ua = 1e6*abs(@m.xdut.xm5c.msky130_fd_pr__nfet_01v8[id])
let gmid_m5c = @m.xdut.xm5c.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm5c.msky130_fd_pr__nfet_01v8[id])
let id_m8_ua = 1e6*abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[id])
let gmid_m8 = @m.xdut.xm8.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[id])
let id_m9_ua = 1e6*abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[id])
let gmid_m9 = @m.xdut.xm9.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[id])
let id_m10_ua = 1e6*abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8[id])
let gmid_m10 = @m.xdut.xm10.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8[id])
let id_m11_ua = 1e6*abs(@m.xdut.xm11.msky130_fd_pr__pfet_01v8[id])
let gmid_m11 = @m.xdut.xm11.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xm11.msky130_fd_pr__pfet_01v8[id])
let id_m12_ua = 1e6*abs(@m.xdut.xm12.msky130_fd_pr__pfet_01v8[id])
let gmid_m12 = @m.xdut.xm12.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xm12.msky130_fd_pr__pfet_01v8[id])
let id_m15_ua = 1e6*abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[id])
let gmid_m15 = @m.xdut.xm15.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[id])
let id_m16_ua = 1e6*abs(@m.xdut.xm16.msky130_fd_pr__nfet_01v8[id])
let gmid_m16 = @m.xdut.xm16.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm16.msky130_fd_pr__nfet_01v8[id])
let id_m14_ua = 1e6*abs(@m.xdut.xm14.msky130_fd_pr__nfet_01v8[id])
let gmid_m14 = @m.xdut.xm14.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm14.msky130_fd_pr__nfet_01v8[id])
let id_m13a_ua = 1e6*abs(@m.xdut.xm13a.msky130_fd_pr__nfet_01v8[id])
let gmid_m13a = @m.xdut.xm13a.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm13a.msky130_fd_pr__nfet_01v8[id])
let id_m13b_ua = 1e6*abs(@m.xdut.xm13b.msky130_fd_pr__nfet_01v8[id])
let gmid_m13b = @m.xdut.xm13b.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xdut.xm13b.msky130_fd_pr__nfet_01v8[id])

* headroom at the first-stage outputs, both tails and the start-up sink
let d1_v = v(xdut.d1)
let tail_v = v(xdut.tail)
let ctail_v = v(xdut.ctail)
let m6a_vsg_v = v(vdd)-v(xdut.d1)
let m5_vdsat_v = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let m5c_vdsat_v = @m.xdut.xm5c.msky130_fd_pr__nfet_01v8[vdsat]
let m14_vds_v = @m.xdut.xm14.msky130_fd_pr__nfet_01v8[vds]
let m14_vdsat_v = @m.xdut.xm14.msky130_fd_pr__nfet_01v8[vdsat]
print id_mb0_ua gmid_mb0
print id_m5_ua gmid_m5
print id_m1_ua gmid_m1
print id_m2_ua gmid_m2
print id_m3_ua gmid_m3
print id_m4_ua gmid_m4
print id_m6a_ua gmid_m6a
print id_m6b_ua gmid_m6b
print id_m7a_ua gmid_m7a
print id_m7b_ua gmid_m7b
print id_m5c_ua gmid_m5c
print id_m8_ua gmid_m8
print id_m9_ua gmid_m9
print id_m10_ua gmid_m10
print id_m11_ua gmid_m11
print id_m12_ua gmid_m12
print id_m15_ua gmid_m15
print id_m16_ua gmid_m16
print id_m14_ua gmid_m14
print id_m13a_ua gmid_m13a
print id_m13b_ua gmid_m13b
print d1_v m6a_vsg_v tail_v m5_vdsat_v ctail_v m5c_vdsat_v m14_vds_v m14_vdsat_v
* voltage across each inductor, which a DC solution holds to rounding and ngspice's transient
* fallback leaves tens of mV off, so a figure above is read only with both near zero
let lfbp_uv = 1e6*(v(outn)-v(inp))
let lfbn_uv = 1e6*(v(outp)-v(inn))
print lfbp_uv lfbn_uv
.endc
.end

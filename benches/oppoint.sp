* oppoint testbench
* ==============================================================================
* oppoint.sp    Operating point and loop gain of the conveyor
* ==============================================================================

.include design/slicer.spice

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Test current into X, Norton source removed
iac 0 x dc 0 ac 1

* A and B are held for AC in the second run, which opens the loop and leaves
* R0 at X. The capacitors are altered to 1 F for that run.
chold_a xdut.xcore.a 0 1e-18
chold_b xdut.xcore.b 0 1e-18

.control
op
let x_minus_y_mv = 1000 * (v(x) - v(y))
let headroom_a_v = v(xdut.xcore.a)
let headroom_b_v = v(vdd) - v(xdut.xcore.b)
print x_minus_y_mv headroom_a_v headroom_b_v
show m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmn1c.msky130_fd_pr__nfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmp1c.msky130_fd_pr__pfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmn2c.msky130_fd_pr__nfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmn_fb[1].msky130_fd_pr__nfet_01v8 : id gm gds vds vdsat
show m.xdut.xcore.xmn_in[1].msky130_fd_pr__nfet_01v8 : id gm gds vds vdsat
show m.xdut.xcore.xmp_fb[1].msky130_fd_pr__pfet_01v8 : id gm gds vds vdsat
show m.xdut.xcore.xmp_in[1].msky130_fd_pr__pfet_01v8 : id gm gds vds vdsat
show m.xdut.xcore.xmbias_a[1].msky130_fd_pr__nfet_01v8 : id gm gds vds vdsat
show m.xdut.xcore.xmbias_b[1].msky130_fd_pr__pfet_01v8 : id gm gds vds vdsat
show m.xdut.xcore.xmfollow_n.msky130_fd_pr__nfet_01v8_lvt : id gm gds vds vdsat
show m.xdut.xcore.xmfollow_p.msky130_fd_pr__nfet_03v3_nvt : id gm gds vds vdsat
show m.xdut.xfold.xmsource[1].msky130_fd_pr__pfet_01v8 : id gm gds vds vdsat
show m.xdut.xfold.xmsink[1].msky130_fd_pr__nfet_01v8 : id gm gds vds vdsat

* Folded stacks and followers with +5 uA, then -5 uA, into X
alter iac dc = 5u
op
show m.xdut.xfold.xmsource[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xfold.xmcommon_p.msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmcas_n_in.msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmn_in[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmcas_n_z.msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmn_z[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmn_fb[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmfollow_n.msky130_fd_pr__nfet_01v8_lvt : vds vdsat
show m.xdut.xcore.xmbias_gn[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xfold.xmsink[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xfold.xmcommon_n.msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmcas_p_in.msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmp_in[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmcas_p_z.msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmp_z[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmp_fb[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmfollow_p.msky130_fd_pr__nfet_03v3_nvt : vds vdsat
show m.xdut.xcore.xmsink_gp[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xbias.xmdiode_p[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xbias.xmcas_diode_p[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xbias.xmmirror_n[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xbias.xmclamp_n[1].msky130_fd_pr__nfet_01v8 : vds vdsat
alter iac dc = -5u
op
show m.xdut.xfold.xmsource[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xfold.xmcommon_p.msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmcas_n_in.msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmn_in[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmcas_n_z.msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmn_z[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmn_fb[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmfollow_n.msky130_fd_pr__nfet_01v8_lvt : vds vdsat
show m.xdut.xcore.xmbias_gn[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xfold.xmsink[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xfold.xmcommon_n.msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xcore.xmcas_p_in.msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmp_in[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmcas_p_z.msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmp_z[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmp_fb[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xcore.xmfollow_p.msky130_fd_pr__nfet_03v3_nvt : vds vdsat
show m.xdut.xcore.xmsink_gp[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xbias.xmdiode_p[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xbias.xmcas_diode_p[1].msky130_fd_pr__pfet_01v8 : vds vdsat
show m.xdut.xbias.xmmirror_n[1].msky130_fd_pr__nfet_01v8 : vds vdsat
show m.xdut.xbias.xmclamp_n[1].msky130_fd_pr__nfet_01v8 : vds vdsat
alter iac dc = 0

ac lin 1 100k 100k
let rx_100k_ohm = real(v(x))
print rx_100k_ohm

alter chold_a 1
alter chold_b 1
ac lin 1 100k 100k
let r0_ohm = real(v(x))
print r0_ohm
.endc

.end

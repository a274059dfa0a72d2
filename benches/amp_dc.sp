Kenola residue amplifier, return current and headroom at full-scale input, schematic

* The amplifier, its cmfb and its stage bias are instantiated alone, so that device probes reach
* them while kenola_mdac runs as drawn elsewhere. Every figure here is of the schematic.

vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
iiref 0 iref 20u
riref iref 0 1meg
xbias iref ib0 ib1 ib2 ib3 vdd 0 kenola_bias
xsb ib0 vcm vbpc vbpo vbn vbnc vcmi vdd 0 kenola_stagebias

* amplifier input about vcmi, as plate B gives it: vcmi +/- vd a side
einp inps 0 vcmi 0 1
vdp inps inpd dc 0
rinp inpd inp 50
einn inns 0 vcmi 0 1
vdn inns innd dc 0
rinn innd inn 50

xamp inp inn outp outn t cmc ib0 vbpc vbpo vbn vbnc vdd 0 kenola_amp
xcmfb t vcm cmc vbn vbpo vdd 0 kenola_cmfb
cop outp 0 260f
con outn 0 260f

.control
set noaskquit
let i5 = vector(6)
let head = vector(6)
let odv = vector(3)
let cmv = vector(3)
let k = 0
foreach vd 0 0.125 -0.125
  alter vdp dc = $vd
  alter vdn dc = -$vd
  op
  let i5[2*k] = @m.xamp.xm5p.msky130_fd_pr__nfet_01v8_lvt[id]
  let i5[2*k+1] = @m.xamp.xm5n.msky130_fd_pr__nfet_01v8_lvt[id]
  let odv[k] = v(outp) - v(outn)
  let cmv[k] = (v(outp) + v(outn))/2

  * |vds| - vdsat of every device in the m1, m2, m6 and m8 stacks, worst of both halves
  let hd = vector(18)
  let hd[0] = abs(@m.xamp.xm1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1p.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[1] = abs(@m.xamp.xm1cp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1cp.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[2] = abs(@m.xamp.xm1n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1n.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[3] = abs(@m.xamp.xm1cn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1cn.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[4] = abs(@m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[5] = abs(@m.xamp.xm2cp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm2cp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[6] = abs(@m.xamp.xm2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[7] = abs(@m.xamp.xm2cn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm2cn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[8] = abs(@m.xamp.xm6p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm6p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hd[9] = abs(@m.xamp.xm6cp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm6cp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hd[10] = abs(@m.xamp.xm6n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm6n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hd[11] = abs(@m.xamp.xm6cn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm6cn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hd[12] = abs(@m.xamp.xm8ap.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm8ap.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[13] = abs(@m.xamp.xm8bp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm8bp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[14] = abs(@m.xamp.xm8cp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm8cp.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[15] = abs(@m.xamp.xm8an.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm8an.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[16] = abs(@m.xamp.xm8bn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm8bn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[17] = abs(@m.xamp.xm8cn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm8cn.msky130_fd_pr__pfet_01v8[vdsat])
  let h = minimum(hd)
  let head[k] = h
  let k = k + 1
end

* lowest return current at full scale against its standing current
let lowest = i5[2]
let k = 3
while k < 6
  if i5[k] < lowest
    let lowest = i5[k]
  end
  let k = k + 1
end
let idle = (i5[0] + i5[1])/2
let ratio = lowest/idle
let idleua = idle*1e6
let lowua = lowest*1e6
let headmin = minimum(head)
let shift = maximum(abs(cmv - cmv[0]))*1000
let gdc = (odv[1] - odv[2])/0.5
echo "return_idle_ua = $&idleua"
echo "return_low_ua = $&lowua"
echo "return_low_ratio = $&ratio"
echo "headroom_min_v = $&headmin"
echo "cm_shift_amp_mv = $&shift"
echo "gain_dc = $&gdc"
.endc

.end

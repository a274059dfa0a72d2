Kenola residue amplifier, return current, headroom, CMFB current and follower current in a step, schematic

* The amplifier, its cmfb and its stage bias are instantiated alone, so that device probes reach
* them while kenola_mdac may run as drawn elsewhere. Every figure here is of the schematic.

vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
vvcm vcms 0 {0.9 + 0}
rvcm vcms vcm 10
iiref 0 iref 20u
riref iref 0 1meg
xbias iref ib0 ib1 ib2 ib3 vdd 0 kenola_bias
xsb ib0 vcm vbp vbpc vbn vbnc vcmi vdd 0 kenola_stagebias

* amplifier input about vcmi, as plate B gives it: vcmi +/- vd a side, and a full-scale step
* of 0.125 V a side in 50 ps at 5 ns for the follower's current
einp inps 0 vcmi 0 1
vdp inps inpd dc 0 pwl(0 0 5n 0 5.05n 0.125)
rinp inpd inp 50
einn inns 0 vcmi 0 1
vdn inns innd dc 0 pwl(0 0 5n 0 5.05n -0.125)
rinn innd inn 50

xamp inp inn outp outn xc vbp ib0 vbpc vbn vbnc vdd 0 kenola_amp
xcmfb outp outn vcm xc vbn vdd 0 kenola_cmfb
* next stage's cs, two comparators and wiring
cop outp 0 300f
con outn 0 300f

.save v(outp) v(outn) @m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xamp.xm2n.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set noaskquit
let i5 = vector(6)
let ic = vector(3)
let head = vector(3)
let odv = vector(3)
let cmv = vector(3)
let steps = vector(3)
let steps[1] = 0.125
let steps[2] = -0.125
let k = 0
while k < 3
  let vp = steps[k]
  let vn = -steps[k]
  alter vdp dc = $&vp
  alter vdn dc = $&vn
  op
  let i5[2*k] = @m.xamp.xm5p.msky130_fd_pr__nfet_01v8_lvt[id]
  let i5[2*k+1] = @m.xamp.xm5n.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic[k] = @m.xcmfb.xmic.msky130_fd_pr__pfet_01v8_lvt[id]
  let vo = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
  let odv[k] = vo
  let cmv[k] = vc

  * |vds| - vdsat of every device in the m1, m2, m3, m4 and m5 stacks, worst of both halves
  let hd = vector(16)
  let hd[0] = abs(@m.xamp.xm1ap.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1ap.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[1] = abs(@m.xamp.xm1bp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm1bp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[2] = abs(@m.xamp.xm1cp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1cp.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[3] = abs(@m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[4] = abs(@m.xamp.xm2cp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm2cp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[5] = abs(@m.xamp.xm3p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm3p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hd[6] = abs(@m.xamp.xm3cp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm3cp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hd[7] = abs(@m.xamp.xm4p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm4p.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[8] = abs(@m.xamp.xm5p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm5p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hd[9] = abs(@m.xamp.xm1an.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1an.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[10] = abs(@m.xamp.xm1cn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm1cn.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[11] = abs(@m.xamp.xm2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[12] = abs(@m.xamp.xm2cn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xm2cn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hd[13] = abs(@m.xamp.xm3cn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm3cn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let hd[14] = abs(@m.xamp.xm4n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xm4n.msky130_fd_pr__pfet_01v8[vdsat])
  let hd[15] = abs(@m.xamp.xm5n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp.xm5n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let head[k] = minimum(hd)
  if k = 0
    let worst = 0
    let j = 1
    while j < 16
      if hd[j] < hd[worst]
        let worst = j
      end
      let j = j + 1
    end
    echo "headroom_worst_device = $&worst"
  end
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
let gdc = abs(odv[1] - odv[2])/0.5
let icidle = ic[0]*1e6
let icpos = ic[1]*1e6
let icneg = ic[2]*1e6
echo "return_idle_ua = $&idleua"
echo "return_low_ua = $&lowua"
echo "return_low_ratio = $&ratio"
echo "headroom_min_v = $&headmin"
echo "cm_shift_amp_mv = $&shift"
echo "gain_dc = $&gdc"
echo "ic_idle_ua = $&icidle"
echo "ic_pos_ua = $&icpos"
echo "ic_neg_ua = $&icneg"

* follower current through a full-scale step of plate B, from the idle operating point
alter vdp dc = 0
alter vdn dc = 0
tran 5p 10n
let i2p = @m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt[id]
let i2n = @m.xamp.xm2n.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran i2idle find i2p at=4.9n
meas tran i2plow min i2p from=4.9n to=10n
meas tran i2nlow min i2n from=4.9n to=10n
let i2low = i2plow
if i2nlow < i2plow
  let i2low = i2nlow
end
let i2lowua = i2low*1e6
let i2ratio = i2low/i2idle
echo "follower_low_ua = $&i2lowua"
echo "follower_low_ratio = $&i2ratio"
.endc

.end

sampler input gate resistance against input level

* supply and tracking phase, bottom plate held at vss
vsup sup 0 {vdd}
rsup sup vdd 0.5
vp1 p1_s 0 {vdd}
rp1 p1_s p1 50
vp1b p1b_s 0 0
rp1b p1b_s p1b 50
vp1e p1e_s 0 {vdd}
rp1e p1e_s p1e 50
vp2 p2_s 0 0
rp2 p2_s p2 50

* input at the level under test, hold node pulled 1 mV above it
.param level = 0.9
vinp vinp_s 0 {level}
rinp vinp_s vinp 50
vinn vinn_s 0 {level}
rinn vinn_s vinn 50
vhp hp_s 0 {level + 1m}
rhp hp_s hp 50
vhn hn_s 0 {level + 1m}
rhn hn_s hn 50

xdut vinp vinn hp hn p1 p1b p1e p2 vdd 0 kenola_sampler

.control
compose levels values 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15
let ron = levels*0
let k = 0
while k lt length(levels)
  let lev = levels[k]
  alterparam level = $&lev
  reset
  op
  let ron[k] = abs((v(hp) - v(vinp))/i(vhp))
  let k = k + 1
end

let ron_065 = ron[0]
let ron_090 = ron[5]
let ron_115 = ron[10]
let spread = vecmax(ron) - vecmin(ron)
let worst = vecmax(ron)
echo "ron_065_ohm = $&ron_065"
echo "ron_090_ohm = $&ron_090"
echo "ron_115_ohm = $&ron_115"
echo "ron_max_ohm = $&worst"
echo "ron_spread_ohm = $&spread"
.endc
.end

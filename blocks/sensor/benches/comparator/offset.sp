* comparator: residual input offset after autozero, found by two staircases of the input
* The input v_X = V(VX) - V(E1) takes one value a cycle. Each cycle starts with v_X at vprev
* while the share phase begins and settles to the cycle's value with a 0.3 us time constant,
* as in a conversion. The coarse staircase (40 uV steps) finds the threshold within a step and
* the fine one (4 uV steps) around it. d_m1, d_m2, d_man and d_mbn (V) add to the threshold
* voltage of M1, M2, MAN and MBN; they need the schematic's device names (--schematic). vos (V)
* is added to v_X as an input offset of the bench, which moves offset_uv by -vos.
* The coarse staircase runs from vstart (-440 uV) to vstart + 20 vstep (+360 uV).
* A staircase whose lowest step is decided high or whose highest step low has no threshold
* inside it (or a comparator of the wrong sense): offset_uv is then 1e6.
* Figures: offset_uv (signed), offset_abs_uv, flips (decision changes on the fine staircase).
.param vprev=0 vos=0 d_m1=0 d_m2=0 d_man=0 d_mbn=0
.param vstart=-440u vstep=40u tick=1.25u tcyc=10u tedge=5n tau=0.3u
.options reltol=1e-5 abstol=1e-12 vntol=1e-8 gmin=1e-15

* bias and reference node from the sensing core
Vdd VDD 0 {vdd}
Xcore VDD 0 E1 E2 PB ptat_core
Xdut VDD 0 VX E1 PB AZ AZB LAT CMP comparator
CCMP CMP 0 10f

* phases: AZ ticks 1-3, AZB its inverse, LAT ticks 7-0. Time 0 is the start of tick 1, so that
* the operating point is taken with the comparator autozeroed (AZ high).
VAZ AZ 0 PULSE({vdd} 0 {3*tick} {tedge} {tedge} {tcyc-3*tick-tedge} {tcyc})
VAZB AZB 0 PULSE(0 {vdd} {3*tick} {tedge} {tedge} {tcyc-3*tick-tedge} {tcyc})
VLAT LAT 0 PULSE(0 {vdd} {6*tick} {tedge} {tedge} {2*tick-tedge} {tcyc})

* input: cycle k holds vstart + vstep * (k - 1); cycle 0 warms up at vstart
BPAT pat 0 V = {vos} + vstart + vstep * max(floor(time / tcyc) - 1, 0)
+ + {vprev} * (time - tcyc * floor(time / tcyc) < 4 * tick ? 1 :
+   exp(-(time - tcyc * floor(time / tcyc) - 4 * tick) / tau))
EVX VX E1 pat 0 1

* plant values, read by the control script
Vpm1 pm1 0 {d_m1}
Vpm2 pm2 0 {d_m2}
Vpman pman 0 {d_man}
Vpmbn pmbn 0 {d_mbn}
Vfirst first 0 {vstart}
Vstep step 0 {vstep}

.control
set num_threads=1

* read the plants; variables, unlike vectors, outlive the plots of later runs
op
let value = v(pm1)
set plant_m1 = $&value
let value = v(pm2)
set plant_m2 = $&value
let value = v(pman)
set plant_man = $&value
let value = v(pmbn)
set plant_mbn = $&value
let value = v(VDD) / 2
set half = $&value
let value = v(first)
set coarse_first = $&value
let value = v(step)
set coarse_step = $&value
* plant the threshold shifts (again after a reset, which drops them)
if $plant_m1 <> 0
  let base = @m.xdut.xm1.x1.msky130_fd_pr__pfet_01v8_lvt[delvto]
  alter @m.xdut.xm1.x1.msky130_fd_pr__pfet_01v8_lvt[delvto] = base + $plant_m1
end
if $plant_m2 <> 0
  let base = @m.xdut.xm2.x1.msky130_fd_pr__pfet_01v8_lvt[delvto]
  alter @m.xdut.xm2.x1.msky130_fd_pr__pfet_01v8_lvt[delvto] = base + $plant_m2
end
if $plant_man <> 0
  let base = @m.xdut.xman.x1.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xdut.xman.x1.msky130_fd_pr__nfet_01v8[delvto] = base + $plant_man
end
if $plant_mbn <> 0
  let base = @m.xdut.xmbn.x1.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xdut.xmbn.x1.msky130_fd_pr__nfet_01v8[delvto] = base + $plant_mbn
end
save v(CMP)

* coarse staircase: 21 steps of vstep from vstart
tran 5n 220u 0 20n
linearize v(CMP)
let cmp = v(CMP)
let nlow = 0
let k = 1
while k <= 21
  if cmp[k * 2000 + 1750] < $half
    let nlow = nlow + 1
  end
  let k = k + 1
end
let inside = 1
if cmp[1 * 2000 + 1750] >= $half
  let inside = 0
end
if cmp[21 * 2000 + 1750] < $half
  let inside = 0
end
set coarse_inside = $&inside
let fstart = $coarse_first + $coarse_step * (nlow - 0.5) - 44e-6
set fine_start = $&fstart

* fine staircase: 23 steps of 4 uV round the coarse threshold
alterparam vstart = $fine_start
alterparam vstep = 4e-6
reset
* plant the threshold shifts (again after a reset, which drops them)
if $plant_m1 <> 0
  let base = @m.xdut.xm1.x1.msky130_fd_pr__pfet_01v8_lvt[delvto]
  alter @m.xdut.xm1.x1.msky130_fd_pr__pfet_01v8_lvt[delvto] = base + $plant_m1
end
if $plant_m2 <> 0
  let base = @m.xdut.xm2.x1.msky130_fd_pr__pfet_01v8_lvt[delvto]
  alter @m.xdut.xm2.x1.msky130_fd_pr__pfet_01v8_lvt[delvto] = base + $plant_m2
end
if $plant_man <> 0
  let base = @m.xdut.xman.x1.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xdut.xman.x1.msky130_fd_pr__nfet_01v8[delvto] = base + $plant_man
end
if $plant_mbn <> 0
  let base = @m.xdut.xmbn.x1.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xdut.xmbn.x1.msky130_fd_pr__nfet_01v8[delvto] = base + $plant_mbn
end
tran 5n 240u 0 20n
linearize v(CMP)
let cmp = v(CMP)
let nlow = 0
let flips = 0
let last = 0
let k = 1
while k <= 23
  let high = 0
  if cmp[k * 2000 + 1750] >= $half
    let high = 1
  else
    let nlow = nlow + 1
  end
  if k > 1
    if high <> last
      let flips = flips + 1
    end
  end
  let last = high
  let k = k + 1
end
let offset_uv = ($fine_start + 4e-6 * (nlow - 0.5)) * 1e6
if cmp[1 * 2000 + 1750] >= $half
  let offset_uv = 1e6
end
if cmp[23 * 2000 + 1750] < $half
  let offset_uv = 1e6
end
if $coarse_inside = 0
  let offset_uv = 1e6
end
let offset_abs_uv = abs(offset_uv)
print offset_uv offset_abs_uv flips
.endc
.end

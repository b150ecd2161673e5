sullcvco detector alone at 1.0 V peak
* ----------------------------------------------------------------------------
* detector_block.sp  -  det minus ref of the detector alone, 1.0 V peak
* ----------------------------------------------------------------------------
.param vsup={vdd} amp=1.0 vcm=0.8

* ----------------------------------------------------------------------------
* Supply and bias lines
* ----------------------------------------------------------------------------
* vbh as the tail holds it at tt, through 1 kOhm; vbn from 25 uA into a 5/1
* diode, as in clock_path.sp, which the sinks mirror 4:1 and 1:1.
vsupply vdd  0 {vsup}
vvbh    vbhs 0 1.26
rvbh    vbhs vbh 1k
ibn     vdd  vbn 25u
xmbn    vbn  vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

xdet    tankp tankn det ref vbh vbn vdd 0 sullcvco_detector

* ----------------------------------------------------------------------------
* Tank drive, 2.4 GHz, 1.0 V differential peak
* ----------------------------------------------------------------------------
* Each half through 150 Ohm from the common mode, as in detector_levels.sp.
vtp     drivep 0 sin({vcm} {amp/2} 2.4g 0 0 0)
vtn     driven 0 sin({vcm} {amp/2} 2.4g 0 0 180)
rtp     drivep tankp 150
rtn     driven tankn 150

* ----------------------------------------------------------------------------
* Loads: the test mux's off transmission gates, a few hundred fF a side
* ----------------------------------------------------------------------------
cdet    det 0 300f
cref    ref 0 300f

.options method=gear maxord=2
.control
set num_threads=1
save v(tankp) v(tankn) v(det) v(ref)

* The filters settle in about 8 ns and the AC-coupled gates in about 12 ns,
* so the last 10 ns of 120 ns are settled. Levels only: a 10 ps step.
tran 10p 120n 0 10p
let vd = v(tankp) - v(tankn)
let vo = v(det) - v(ref)
let vpp = -1
let vo_end = -1e3
let vo_early = -1e3
meas tran vpp pp vd from=110n to=120n
meas tran vo_end avg vo from=110n to=120n
meas tran vo_early avg vo from=90n to=100n
if vpp < 0 or vo_end < -1e2 or vo_early < -1e2
  echo "error: a measure found nothing"
  quit 1
end

* figure, the amplitude at the tank nodes, and how far the reading moved
* over the 20 ns before it
let det_ref_1v0_mv = 1e3*vo_end
let amp_1v0_v = vpp/2
let det_ref_drift_mv = 1e3*(vo_end - vo_early)
echo "det_ref_1v0_mv = $&det_ref_1v0_mv"
echo "amp_1v0_v = $&amp_1v0_v"
echo "det_ref_drift_mv = $&det_ref_drift_mv"
.endc
.end

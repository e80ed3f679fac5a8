* stability: differential and common-mode loop gain in hold, by double injection
* This deck is written out by benches/stability.tcl, which splits the core.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/hold_loop.spice


.control
@GAIN@
op
let op_error_mv = 1e3*(abs(v(vcmfbdm) - v(servodm)) + abs(v(vcmfbcmfb) - v(servocm)) + abs(v(sumpdm) - v(cmi)) + abs(v(sumncm) - v(cmi)))
print op_error_mv
if op_error_mv > 1
  echo stability: the operating point misses the servoed one and gives no figure
  quit
end

* voltage injection
alter vinjectp acmag=1
alter vinjectn acmag=1
alter @vinjectn[acphase]=180
alter vinjectcm acmag=1
ac dec 40 1k 10g
let dm_vx = v(sumpdm) - v(sumndm)
let dm_vy = v(otainpdm) - v(otainndm)
let dm_vo = v(outpdm) - v(outndm)
let cm_vx = v(vcmfbcmfb)
let cm_vy = v(vcmfbota)

* current injection
alter vinjectp acmag=0
alter vinjectn acmag=0
alter vinjectcm acmag=0
alter iinjectp acmag=1
alter iinjectn acmag=1
alter @iinjectn[acphase]=180
alter iinjectcm acmag=1
ac dec 40 1k 10g
let dm_ix = i(vinjectn) - i(vinjectp)
let dm_iy = dm_ix + 2
let cm_ix = -i(vinjectcm)
let cm_iy = cm_ix + 1

* loop gain from the two injections
let dm_tv = -ac1.dm_vx/ac1.dm_vy
let dm_ti = -dm_ix/dm_iy
let dm_loop = (dm_tv*dm_ti - 1)/(dm_tv + dm_ti + 2)
let cm_tv = -ac1.cm_vx/ac1.cm_vy
let cm_ti = -cm_ix/cm_iy
let cm_loop = (cm_tv*cm_ti - 1)/(cm_tv + cm_ti + 2)
let dm_db = db(dm_loop)
let dm_phase = cph(dm_loop)*180/pi
let cm_db = db(cm_loop)
let cm_phase = cph(cm_loop)*180/pi
meas ac dm_loop_db find dm_db at=10k
meas ac dm_ugf_hz when dm_db=0
meas ac dm_phase_deg find dm_phase when dm_db=0

* feedback factor, the loop gain over the OTA's own gain in the loop
let dm_beta = mag(dm_loop / (ac1.dm_vo / ac1.dm_vy))
meas ac dm_beta_dc find dm_beta at=10k
meas ac dm_beta_cross find dm_beta when dm_db=0
meas ac cm_loop_db find cm_db at=10k
meas ac cm_ugf_hz when cm_db=0
meas ac cm_phase_deg find cm_phase when cm_db=0
let pm_deg = 180 + dm_phase_deg
let cm_pm_deg = 180 + cm_phase_deg
print pm_deg cm_pm_deg
set wr_singlescale
set wr_vecnames
wrdata @LOOP_DATA@ dm_db dm_phase
.endc
.end

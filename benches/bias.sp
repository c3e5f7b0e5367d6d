bias_gen currents, vmid, standby, preset and start-up
* ------------------------------------------------------------------------------
* bias.sp    bias_gen currents, vmid, standby and start-up
* ------------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp         = 1u
.param sleep        = 15u
.param wake         = 20u
.param supply_start = {vdd}
.param preset_res   = 4k
.param pg_start     = 0
.param ng_start     = 0
.param rep_start    = 0
.csparam vdd   = {vdd}
.csparam ramp  = {ramp}
.csparam sleep = {sleep}
.csparam wake  = {wake}

* ------------------------------------------------------------------------------
* bias_gen under test
* ------------------------------------------------------------------------------

* The supply is steady for the operating points and the preset run, and ramps
* from 0 once supply_start is set to 0. Standby runs from sleep to wake.
vsup   vdd  0 dc {vdd} pwl(0 {supply_start} {ramp} {vdd})
vdrv   vdrv 0 dc {vdd} pwl(0 {supply_start} {ramp} {vdd})
ven    enin 0 dc 0 pwl(0 0 {sleep} 0 {sleep + 1n} {vdd} {wake} {vdd} {wake + 1n} 0)
xdrv   en enin vdrv 0 sg13g2_inv_1

xdut   en ibias_pump ibias_rep ibias_fol ibias_vco vmid vdd 0 bias_gen

* receivers, each a diode sized as in its block, read through a 0 V source
xlpump ibias_pump ibias_pump spump 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xlrep  ibias_rep  ibias_rep  srep  0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xlfol  ibias_fol  ibias_fol  sfol  0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xlvco  ibias_vco  ibias_vco  svco  0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vlpump spump 0 0
vlrep  srep  0 0
vlfol  sfol  0 0
vlvco  svco  0 0

* preset path, with C1 charged to vdd as after a cold start
rpre   vmid vcref {preset_res}
cpre   vcref vdd 55p
.ic v(vcref)={vdd}

* The core gates, and the replica gate that ibias_vco hangs from, start at the
* operating point in the preset run, at 0 V under the supply ramp and at the
* zero-current state in the restart run. A supply ramp alone starts the core
* through leakage even without its start-up circuit, hence the forced state.
.ic v(xdut.pg)={pg_start} v(xdut.ng)={ng_start} v(xdut.rep)={rep_start}

.options method=trap

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1

* enabled
op
let ibias_vco_ua    = i(vlvco) * 1e6
let ibias_pump_ua   = i(vlpump) * 1e6
let ibias_rep_ua    = i(vlrep) * 1e6
let ibias_fol_ua    = i(vlfol) * 1e6
let vmid_v          = v(vmid)
let bias_current_ua = -i(vsup) * 1e6
echo "ibias_vco_ua = $&ibias_vco_ua"
echo "ibias_pump_ua = $&ibias_pump_ua"
echo "ibias_rep_ua = $&ibias_rep_ua"
echo "ibias_fol_ua = $&ibias_fol_ua"
echo "vmid_v = $&vmid_v"
echo "bias_current_ua = $&bias_current_ua"
set on_vco  = "$&ibias_vco_ua"
set on_vmid = "$&vmid_v"

* core gates for the preset run
let pg_on  = v(xdut.pg)
let ng_on  = v(xdut.ng)
let rep_on = v(xdut.rep)
alterparam pg_start  = $&pg_on
alterparam ng_start  = $&ng_on
alterparam rep_start = $&rep_on

* standby
alter ven dc = $&vdd
op
let standby_core_ua  = -i(vsup) * 1e6
let standby_fol_ua   = i(vlfol) * 1e6
let gated = vector(3)
let gated[0] = i(vlpump)
let gated[1] = i(vlrep)
let gated[2] = i(vlvco)
let standby_gated_na = vecmax(gated) * 1e9
let standby_vmid_v   = v(vmid)
echo "standby_core_ua = $&standby_core_ua"
echo "standby_fol_ua = $&standby_fol_ua"
echo "standby_gated_na = $&standby_gated_na"
echo "standby_vmid_v = $&standby_vmid_v"
alter ven dc = 0

* preset of vcref through 4 k for 1 us
reset
tran 2n 1u
meas tran preset_vcref find v(vcref) at=1u
let preset_error_mv = abs(preset_vcref - $on_vmid) * 1e3
echo "preset_error_mv = $&preset_error_mv"

* supply ramp, standby and wake, without the preset path
alterparam supply_start = 0
alterparam preset_res   = 1e15
alterparam pg_start     = 0
alterparam ng_start     = 0
alterparam rep_start    = 0
reset
tran 1n 25u 0 5n

* Trap integration leaves a step-to-step ringing on branch currents after each
* edge, so every waveform is put on a 1 ns grid and averaged over 20 ns first.
let vco  = i(vlvco)
let pump = i(vlpump)
let rep  = i(vlrep)
let mid  = v(vmid)
linearize vco pump rep mid
let step  = time[1] - time[0]
let width = 20
let last  = length(time) - 1
let back  = last - width
let count = vector(length(time)) + 1
let t     = time[$&width,$&last]
foreach wave vco pump rep mid
    let sum = avg($wave) * count
    let smooth_$wave = (sum[$&width,$&last] - sum[0,$&back]) / width
end

* Each settling time runs from the window's start to the last step at which a
* waveform lies outside its band around its value at the window's end.
let settle_from = ramp
let settle_to   = sleep
let inside = (t ge settle_from) * (t le settle_to)
let at_end = floor((settle_to - t[0]) / step + 0.5)
let final  = smooth_vco[at_end]
let away   = inside * (abs(smooth_vco - final) gt 0.05 * abs(final))
let startup_us = 0
if vecmax(away) gt 0
    let startup_us = (vecmax(away * (t + step)) - settle_from) * 1e6
end
if final lt 0.5e-6 * $on_vco
    echo "Error: ibias_vco never started"
    quit 1
end
if startup_us ge (sleep - ramp) * 1e6
    echo "Error: ibias_vco did not settle before standby"
    quit 1
end

* wake, the currents within 5 % and vmid within 5 mV
let settle_from = wake
let settle_to   = 25u
let inside = (t ge settle_from) * (t le settle_to)
let at_end = floor((settle_to - t[0]) / step + 0.5)
let wake_us = 0
foreach wave vco pump rep mid
    let final = smooth_{$wave}[at_end]
    let band  = 0.05 * abs(final)
    if $wave eq mid
        let band = 5e-3
    end
    let away = inside * (abs(smooth_$wave - final) gt band)
    let delay = (vecmax(away * (t + step)) - settle_from) * 1e6
    if vecmax(away) gt 0
        if delay gt wake_us
            let wake_us = delay
        end
    end
end

echo "startup_us = $&startup_us"
echo "wake_us = $&wake_us"

* restart from the zero-current state on a steady supply
alterparam supply_start = $&vdd
alterparam pg_start     = $&vdd
alterparam rep_start    = $&vdd
reset
tran 1n 5u 0 5n
let restart = i(vlvco)
if restart[0] gt 0.01e-6 * $on_vco
    echo "Error: the core was not held in the zero state"
    quit 1
end
linearize restart
let step  = time[1] - time[0]
let width = 20
let last  = length(time) - 1
let back  = last - width
let count = vector(length(time)) + 1
let t     = time[$&width,$&last]
let sum   = avg(restart) * count
let smooth_restart = (sum[$&width,$&last] - sum[0,$&back]) / width
let final = smooth_restart[length(t) - 1]
let away  = abs(smooth_restart - final) gt 0.05 * abs(final)
let restart_us = 0
if vecmax(away) gt 0
    let restart_us = vecmax(away * (t + step)) * 1e6
end
if final lt 0.5e-6 * $on_vco
    echo "Error: ibias_vco never left the zero state"
    quit 1
end

echo "restart_us = $&restart_us"
.endc

.end

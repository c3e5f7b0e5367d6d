Divide-by-16 divider, top clock, resets, release and current
* ------------------------------------------------------------------------------
* divider.sp    divide-by-16 speed, resets and current testbench
* ------------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/divider.spice

* The netlist as written is the reset run at 480 MHz. The speed search alters
* freq and moves the resets to the start and the later events past its end.
.param freq   = 480e6
.param per    = {1 / freq}
.param en_at  = 1.5n
.param rst_at = 1.05u
.param window = 0.1u
.param rst_1  = {rst_at + window + 1.25 * per}
.param rst_2  = {rst_at + 2 * window + 2.5 * per}
.param slip   = {4.5 * per}
.param hold   = {10.5 * per}

.csparam half   = {vdd / 2}
.csparam per    = {per}
.csparam rst_at = {rst_at}
.csparam rst_2  = {rst_2}
.csparam window = {window}
.csparam slip   = {slip}
.csparam hold   = {hold}

vdiv   vdd_div   0 {vdd}
vbench vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Clock and controls through kit cells
* ------------------------------------------------------------------------------

* clock, with the wire load of out_buffer's divider output
vclk   clk_src 0 pulse(0 {vdd} 0 {per / 10} {per / 10} {0.4 * per} {per})
xclk1  clk_mid clk_src vdd_bench 0 sg13g2_inv_2
xclk2  clk     clk_mid vdd_bench 0 sg13g2_inv_4
xwclk  clk 0 cparasitic C=10f

* Each control comes from an inverted source through a kit inverter. vco_en
* rises between two clock edges, so that div2 first rises on clock edge 1 and
* div4 on edges 1, 5, 9 and so on.
ven    en_src 0 pwl(0 {vdd} {en_at} {vdd} {en_at + 0.1n} 0)
xen    vco_en en_src vdd_bench 0 sg13g2_inv_1

* div_rstb low for the first 1.05 us, then three releases a window apart and
* 1.25 clock periods apart in phase, each after 60 ns of reset
vrst   rst_src 0 pwl(0 {vdd} {rst_at} {vdd} {rst_at + 0.1n} 0
+ {rst_1 - 60n} 0 {rst_1 - 60n + 0.1n} {vdd} {rst_1} {vdd} {rst_1 + 0.1n} 0
+ {rst_2 - 60n} 0 {rst_2 - 60n + 0.1n} {vdd} {rst_2} {vdd} {rst_2 + 0.1n} 0)
xrst   div_rstb rst_src vdd_bench 0 sg13g2_inv_1

* div4_rstb follows vco_en, then holds stage 2 with div4 low, first over one
* div2 period (the slip before a release) and then over six clock periods.
* The two holds delay div4 by a whole div4 period, and both end before the
* div_rstb window is counted, so the releases meet div4 as without them.
vd4    d4_src 0 pwl(0 {vdd} {en_at} {vdd} {en_at + 0.1n} 0
+ {slip} 0 {slip + 0.1n} {vdd} {slip + 2 * per} {vdd} {slip + 2 * per + 0.1n} 0
+ {hold} 0 {hold + 0.1n} {vdd} {hold + 6 * per} {vdd} {hold + 6 * per + 0.1n} 0)
xd4    div4_rstb d4_src vdd_bench 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------------

xdut   clk vco_en div4_rstb div_rstb div2 div4 fb vdd_div 0 divider_taps

* logic and PFD inputs
xload4 div4_load div4 vdd_bench 0 sg13g2_inv_1
xloadf fb_load   fb   vdd_bench 0 sg13g2_inv_1

.options method=trap

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Reset run at 480 MHz
* ------------------------------------------------------------------------------

let step    = per / 100
let stop    = rst_2 + window
let maxstep = per / 50
tran $&step $&stop 0 $&maxstep

* edges of each signal, counted between samples
let last   = length(time) - 1
let before = last - 1
let t_edge = time[1,$&last]
foreach wave div2 div4 fb
    let high = v($wave) gt half
    let toggles_$wave = abs(high[1,$&last] - high[0,$&before])
    let rises_$wave   = (high[1,$&last] - high[0,$&before]) gt 0
end

* div_rstb low for 1 us with the ring running
let held = (t_edge gt rst_at - 1.01u) * (t_edge lt rst_at - 0.01u)
let div4_toggles_reset = mean(toggles_div4 * held) * length(held)
let fb_toggles_reset   = mean(toggles_fb * held) * length(held)
echo "div4_toggles_reset = $&div4_toggles_reset"
echo "fb_toggles_reset = $&fb_toggles_reset"

* clock periods and div4 rising edges from each release to the first fb edge
foreach release 1 2 3
    meas tran rstb_edge when v(div_rstb)=$&half rise=$release
    meas tran fb_edge   when v(fb)=$&half rise=1 td=$&rstb_edge
    let cycles = (fb_edge - rstb_edge) / per
    let span   = (t_edge gt rstb_edge) * (t_edge lt fb_edge)
    let count  = mean(rises_div4 * span) * length(span)
    if $release eq 1
        let cycles_first = cycles
        let cycles_min   = cycles
        let cycles_max   = cycles
        let count_min    = count
        let count_max    = count
    end
    if cycles lt cycles_min
        let cycles_min = cycles
    end
    if cycles gt cycles_max
        let cycles_max = cycles
    end
    if count lt count_min
        let count_min = count
    end
    if count gt count_max
        let count_max = count
    end
end
echo "fb_release_cycles = $&cycles_first"
echo "fb_release_cycles_min = $&cycles_min"
echo "fb_release_cycles_max = $&cycles_max"
echo "fb_release_div4_edges_min = $&count_min"
echo "fb_release_div4_edges_max = $&count_max"

* supply current over the three fb periods before the last window ends
let current_from = rst_2 + window - 48 * per
let current_to   = rst_2 + window
meas tran supply avg i(vdiv) from=$&current_from to=$&current_to
let divider_current_ua = -supply * 1e6
echo "divider_current_ua = $&divider_current_ua"

* The slip swallows the div2 edge that would have raised div4, so the div4
* period around it grows from 4 to 6 clock periods.
let slip_from = slip - 4 * per
meas tran div4_before when v(div4)=$&half rise=1 td=$&slip_from
meas tran div4_after  when v(div4)=$&half rise=1 td=$&slip
let div4_slip_div2_periods = ((div4_after - div4_before) / per - 4) / 2
echo "div4_slip_div2_periods = $&div4_slip_div2_periods"

* div4_rstb low for six clock periods with div4 low
let held = (t_edge gt hold) * (t_edge lt hold + 6 * per)
let div4_toggles_held = mean(toggles_div4 * held) * length(held)
let div2_toggles_held = mean(toggles_div2 * held) * length(held)
echo "div4_toggles_held = $&div4_toggles_held"
echo "div2_toggles_held = $&div2_toggles_held"

* ------------------------------------------------------------------------------
* Highest clock divided by 16 exactly
* ------------------------------------------------------------------------------

* Steps of 1.2, 2.4 and 4.8 GHz up to the first failure, then three halvings
* of the gap. Each run has 96 clock periods, and every fb period after the
* first 20 clock periods must be 16 clock periods within 0.05.
alterparam en_at  = 0.2n
alterparam rst_at = 0.2n
alterparam window = 1u
alterparam slip   = 1u
alterparam hold   = 1.1u
set low   = 0
set high  = 0
set first = 1
foreach mhz 1200 2400 4800 0 0 0
    set next = $mhz
    if $high ne 0
        let middle = ($low + $high) / 2
        set next = "$&middle"
        if $low eq 0
            set next = 0
        end
    end
    if $next gt 0
        let hz = $next * 1e6
        alterparam freq = $&hz
        reset
        let step    = per / 100
        let stop    = 0.5n + 96 * per
        let maxstep = per / 50
        tran $&step $&stop 0 $&maxstep

        let clk_edge = 0
        meas tran clk_edge when v(clk)=$&half rise=48
        let from = 20 * per
        foreach rise 1 2 3 4 5
            let fb_rise$rise = -1
            meas tran fb_rise$rise when v(fb)=$&half rise=$rise td=$&from
        end

        let divides = 1
        if clk_edge eq 0
            if $first eq 1
                echo "Error: the clock driver gives too few edges at the first point"
                quit 1
            end
            let divides = 0
        end
        if fb_rise4 lt 0
            let divides = 0
        end
        set previous = 1
        foreach rise 2 3 4 5
            if fb_rise$rise gt 0
                if abs((fb_rise$rise - fb_rise$previous) / per - 16) ge 0.05
                    let divides = 0
                end
            end
            set previous = $rise
        end

        if $high eq 0
            echo "div_sweep_{$mhz}mhz_ok = $&divides"
        end
        if divides eq 1
            set low = $next
        else
            set high = $next
        end
    end
    set first = 0
end
let div_fmax_mhz = $low
echo "div_fmax_mhz = $&div_fmax_mhz"
.endc

.end

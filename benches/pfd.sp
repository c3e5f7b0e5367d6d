PFD reset pulse, phase transfer and output skew
* ------------------------------------------------------------------------------
* pfd.sp    PFD reset width, linearity and output skew
* ------------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param per     = {1 / 30e6}
.param start   = 3n
.param edge    = 60p
.param release = {start + 0.75 * per}
.csparam half    = {vdd / 2}
.csparam per     = {per}
.csparam start   = {start}
.csparam release = {release}

vpfd   vdd_pfd   0 {vdd}
vbench vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Inputs through kit cells
* ------------------------------------------------------------------------------

vref   ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {per / 2 - edge} {per})
xref1  ref_mid ref_src vdd_bench 0 sg13g2_inv_1
xref2  ref     ref_mid vdd_bench 0 sg13g2_inv_1

* fb edge behind ref in each cycle: 1 ns (inside rst), then 0, -200, -50, -10,
* 10, 50 and 200 ps
vfb    fb_src 0 pwl(0 0
+ {start + 0 * per + 1n}      0  {start + 0 * per + 1n + edge}      {vdd}
+ {start + 0.5 * per + 1n}    {vdd}  {start + 0.5 * per + 1n + edge}    0
+ {start + 1 * per}           0  {start + 1 * per + edge}           {vdd}
+ {start + 1.5 * per}         {vdd}  {start + 1.5 * per + edge}         0
+ {start + 2 * per - 200p}    0  {start + 2 * per - 200p + edge}    {vdd}
+ {start + 2.5 * per - 200p}  {vdd}  {start + 2.5 * per - 200p + edge}  0
+ {start + 3 * per - 50p}     0  {start + 3 * per - 50p + edge}     {vdd}
+ {start + 3.5 * per - 50p}   {vdd}  {start + 3.5 * per - 50p + edge}   0
+ {start + 4 * per - 10p}     0  {start + 4 * per - 10p + edge}     {vdd}
+ {start + 4.5 * per - 10p}   {vdd}  {start + 4.5 * per - 10p + edge}   0
+ {start + 5 * per + 10p}     0  {start + 5 * per + 10p + edge}     {vdd}
+ {start + 5.5 * per + 10p}   {vdd}  {start + 5.5 * per + 10p + edge}   0
+ {start + 6 * per + 50p}     0  {start + 6 * per + 50p + edge}     {vdd}
+ {start + 6.5 * per + 50p}   {vdd}  {start + 6.5 * per + 50p + edge}   0
+ {start + 7 * per + 200p}    0  {start + 7 * per + 200p + edge}    {vdd}
+ {start + 7.5 * per + 200p}  {vdd}  {start + 7.5 * per + 200p + edge}  0)
xfb1   fb_mid fb_src vdd_bench 0 sg13g2_inv_1
xfb2   fb     fb_mid vdd_bench 0 sg13g2_inv_1

vrst   rst_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
xrst   rst rst_src vdd_bench 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* PFD and the pump's switch gates
* ------------------------------------------------------------------------------

xdut   ref fb rst up upb dn dnb vdd_pfd 0 pfd

* 15 fF of cap_cmim on each output
xcup   up  0 cap_cmim w=3.162u l=3.162u
xcupb  upb 0 cap_cmim w=3.162u l=3.162u
xcdn   dn  0 cap_cmim w=3.162u l=3.162u
xcdnb  dnb 0 cap_cmim w=3.162u l=3.162u

.options method=trap

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 270n 0 20p

* pulses that start before rst has fallen and settled
let settled = release + 1n
let early   = time lt settled
let up_high = v(up) gt half
let dn_high = v(dn) gt half
let last    = length(time) - 1
let before  = last - 1
let starts  = early[1,$&last] * (up_high[1,$&last] - up_high[0,$&before] gt 0)
let starts  = starts + early[1,$&last] * (dn_high[1,$&last] - dn_high[0,$&before] gt 0)
let pulses_in_reset = mean(starts) * length(starts)

* one pulse pair a reference cycle, named by the fb error
let cycle     = 1
let narrowest = 1e6
let lowest    = 10
let skew      = 0
let linear    = 1
foreach error p0 m200 m50 m10 p10 p50 p200
    let from = start + cycle * per - 2n
    meas tran ref_edge when v(ref)=$&half rise=1 td=$&from
    meas tran fb_edge  when v(fb)=$&half  rise=1 td=$&from
    meas tran up_rise  when v(up)=$&half  rise=1 td=$&from
    meas tran up_fall  when v(up)=$&half  fall=1 td=$&from
    meas tran dn_rise  when v(dn)=$&half  rise=1 td=$&from
    meas tran dn_fall  when v(dn)=$&half  fall=1 td=$&from
    meas tran upb_fall when v(upb)=$&half fall=1 td=$&from
    meas tran upb_rise when v(upb)=$&half rise=1 td=$&from
    meas tran dnb_fall when v(dnb)=$&half fall=1 td=$&from
    meas tran dnb_rise when v(dnb)=$&half rise=1 td=$&from
    meas tran up_peak  max v(up) from=$&up_rise to=$&up_fall
    meas tran dn_peak  max v(dn) from=$&dn_rise to=$&dn_fall

    let phase = (fb_edge - ref_edge) / 1p
    let up_width = (up_fall - up_rise) / 1p
    let dn_width = (dn_fall - dn_rise) / 1p
    let net = up_width - dn_width
    echo "pfd_phase_{$error}_ps = $&phase"
    echo "pfd_net_{$error}_ps = $&net"

    if cycle eq 1
        let reset_up = up_width
        let reset_dn = dn_width
    end
    if up_width lt narrowest
        let narrowest = up_width
    end
    if dn_width lt narrowest
        let narrowest = dn_width
    end
    if up_peak lt lowest
        let lowest = up_peak
    end
    if dn_peak lt lowest
        let lowest = dn_peak
    end
    if abs(net - phase) gt 10
        let linear = 0
    end
    let skews = vector(4)
    let skews[0] = abs(upb_fall - up_rise)
    let skews[1] = abs(upb_rise - up_fall)
    let skews[2] = abs(dnb_fall - dn_rise)
    let skews[3] = abs(dnb_rise - dn_fall)
    if vecmax(skews) / 1p gt skew
        let skew = vecmax(skews) / 1p
    end
    let cycle = cycle + 1
end

* figures
let widest = reset_up
if reset_dn gt reset_up
    let widest = reset_dn
end
let swing = 100 * lowest / (2 * half)
echo "pfd_pulses_in_reset = $&pulses_in_reset"
echo "pfd_reset_up_ps = $&reset_up"
echo "pfd_reset_dn_ps = $&reset_dn"
echo "pfd_reset_ps = $&widest"
echo "pfd_min_pulse_ps = $&narrowest"
echo "pfd_min_swing_pct = $&swing"
echo "pfd_gain_linear = $&linear"
echo "pfd_skew_ps = $&skew"
.endc

.end

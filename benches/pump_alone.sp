pump alone, charge per reference cycle at zero phase error
* ------------------------------------------------------------------------------
* pump_alone.sp    drawn pump and OTAs, static offset over codes and window
* ------------------------------------------------------------------------------

* supplies
vvdd   vdd 0 {vdd}
vvss   vss 0 0

* band code, bias and pump enabled, through kit inverters
vband0_in   band0_in   0 {vdd}
vband1_in   band1_in   0 0
vband2_in   band2_in   0 {vdd}
ven_in      en_in      0 0
vbias_en_in bias_en_in 0 0
vhold_in    hold_in    0 {vdd}
xband0   band0   band0_in   vdd vss sg13g2_inv_1
xband1   band1   band1_in   vdd vss sg13g2_inv_1
xband2   band2   band2_in   vdd vss sg13g2_inv_1
xen      en      en_in      vdd vss sg13g2_inv_1
xbias_en bias_en bias_en_in vdd vss sg13g2_inv_1
xhold    hold    hold_in    vdd vss sg13g2_inv_1

* Bias currents come from bias_gen as in the core, each read through a 0 V
* source, and ibias_vco is loaded by a diode like the ring's bias input.
xbias    bias_en gen_pump gen_rep gen_fol ibias_vco vmid vdd vss bias_gen
vmeter_pump gen_pump ibias_pump 0
vmeter_rep  gen_rep  ibias_rep  0
vmeter_fol  gen_fol  ibias_fol  0
xvcoload ibias_vco ibias_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1

* Coincident 250 ps up and dn pulses at 30 MHz, as in lock. Each drive is a
* pulse plus a dc level, so that the control section can hold up or dn on.
vup_dc   up_s   up_p   0
vup_pw   up_p   0 pulse(0 {vdd} 20n 30p 30p 250p 33.333n)
vupb_dc  upb_s  upb_p  {vdd}
vupb_pw  upb_p  0 pulse(0 {-vdd} 20n 30p 30p 250p 33.333n)
vdn_dc   dn_s   dn_p   0
vdn_pw   dn_p   0 pulse(0 {vdd} 20n 30p 30p 250p 33.333n)
vdnb_dc  dnb_s  dnb_p  {vdd}
vdnb_pw  dnb_p  0 pulse(0 {-vdd} 20n 30p 30p 250p 33.333n)
xup1  up_i  up_s  vdd vss sg13g2_inv_1
xup2  up    up_i  vdd vss sg13g2_inv_2
xupb1 upb_i upb_s vdd vss sg13g2_inv_1
xupb2 upb   upb_i vdd vss sg13g2_inv_2
xdn1  dn_i  dn_s  vdd vss sg13g2_inv_1
xdn2  dn    dn_i  vdd vss sg13g2_inv_2
xdnb1 dnb_i dnb_s vdd vss sg13g2_inv_1
xdnb2 dnb   dnb_i vdd vss sg13g2_inv_2

* The filter is replaced by a source on vctrl, whose current is the pump's
* output, and vcref sits at the same voltage as it does in lock.
vvctrl vctrl 0 {vdd/2}
vvcref vcref 0 {vdd/2}

* cells under test
xpump     up upb dn dnb vctrl vdump vrep vbn ibias_pump band0 band1 band2 en vdd vss pump
xreplica  vrep vcref vbn ibias_rep en vdd vss ota_replica
xfollower vcref vdump ibias_fol en hold vdd vss ota_follower

.option reltol=1e-4 abstol=1e-13 method=trap

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set worst = 0

* bias currents at vdd/2, up and dn off
let ibias_pump_ua = i(vmeter_pump) * 1e6
let ibias_rep_ua  = i(vmeter_rep) * 1e6
let ibias_fol_ua  = i(vmeter_fol) * 1e6
echo "ibias_pump_ua = $&ibias_pump_ua"
echo "ibias_rep_ua = $&ibias_rep_ua"
echo "ibias_fol_ua = $&ibias_fol_ua"

* Charge per cycle over the average of the held up and dn currents, at
* codes 2, 0 and 7 and at vdd/2 - 0.225 V, vdd/2 and vdd/2 + 0.225 V.
* Results pass between plots as shell variables.
foreach code 2 0 7
    set bit0 = $supply
    set bit1 = $supply
    set bit2 = $supply
    if $code = 2
        set bit1 = 0
    end
    if $code = 7
        set bit0 = 0
        set bit1 = 0
        set bit2 = 0
    end
    alter vband0_in dc = $bit0
    alter vband1_in dc = $bit1
    alter vband2_in dc = $bit2

    foreach offset -0.225 0 0.225
        setplot const
        let vc = $supply / 2 + $offset
        alter vvctrl dc = $&vc
        alter vvcref dc = $&vc

        alter vup_dc dc = $supply
        alter vupb_dc dc = 0
        op
        let iup = -i(vvctrl)
        set iup = "$&iup"
        alter vup_dc dc = 0
        alter vupb_dc dc = $supply
        alter vdn_dc dc = $supply
        alter vdnb_dc dc = 0
        op
        let idn = i(vvctrl)
        set idn = "$&idn"
        alter vdn_dc dc = 0
        alter vdnb_dc dc = $supply

        * vctrl is a source here, so its current spikes at every switch edge and
        * needs the 20 ps step limit: 100 ps moved the offsets by up to 3 ps.
        tran 2p 220n 0 20p
        meas tran charge integ i(vvctrl) from=136.667n to=203.333n
        let here = charge / 2 / (($iup + $idn) / 2) * 1e12
        echo "code $code point $offset: up $iup A, dn $idn A, $&here ps"
        if abs(here) > abs($worst)
            set worst = "$&here"
        end
    end
end

echo "offset_ps = $worst"
.endc

.end

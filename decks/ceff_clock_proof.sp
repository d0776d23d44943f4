* ubtau effective capacitance proof, clock to output: {{net}} {{arc}} {{edge}} at {{corner}}
{{header}}
.option {{options}}

* input ramp, settling window, step ceiling and thresholds
.param ramp={{ramp}} settle={{settle}} tmax={{tmax}}
.param thin={{input_threshold}} thout={{output_threshold}} first={{slew_first}} last={{slew_last}}

* side state {{side_state}}
.param d_prep={{d_prep}} d_measured={{d_measured}}

* capture the opposite state at t0, move D, measure the clock edge at ta
.param h={ramp+settle} t0=50p ta={t0+2*h} tstop={ta+h}
.param tdata={ramp+settle/2}

vRESET_B RESET_B 0 {vdd}
vCLK CLK 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t0+h} {vdd} {t0+h+ramp} 0 {ta} 0 {ta+ramp} {vdd})
vD D 0 pwl(0 {d_prep} {t0+tdata} {d_prep} {t0+tdata+ramp} {d_measured})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* levels when the clock edge starts, then delays from its 50% point and 20-80 slews
.meas tran supply find v(vdd_dut) at={ta}
.meas tran start_other find v({{other}}) at={ta}
.meas tran start_{{probe}} find v({{probe}}) at={ta}
.meas tran delay_{{probe}} trig v(CLK) val={thin*vdd} rise=1 td={ta} targ v({{probe}}) val={thout*vdd} {{direction}}=1 td={ta}
.meas tran slew_{{probe}} trig v({{probe}}) val={first*vdd} {{direction}}=1 td={ta} targ v({{probe}}) val={last*vdd} {{direction}}=1 td={ta}

.end

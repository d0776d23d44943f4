* ubtau effective capacitance proof, clear and preset to output: {{net}} {{arc}} {{edge}} at {{corner}}
{{header}}
.option {{options}}

* input ramp, settling window, step ceiling and thresholds
.param ramp={{ramp}} settle={{settle}} tmax={{tmax}}
.param thin={{input_threshold}} thout={{output_threshold}} first={{slew_first}} last={{slew_last}}

* side state {{side_state}}
.param clock_side={{clock_side}} d_side={{d_side}}

* capture Q=1 at t0, move CLK and D to the side state, assert RESET_B at ta
.param h={ramp+settle} t0=50p ta={t0+2*h} tstop={ta+h}
.param tdata={ramp+settle/2}

vCLK CLK 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t0+h} {vdd} {t0+h+ramp} {clock_side})
vD D 0 pwl(0 {vdd} {t0+tdata} {vdd} {t0+tdata+ramp} {d_side})
vRESET_B RESET_B 0 pwl(0 {vdd} {ta} {vdd} {ta+ramp} 0)

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* levels when RESET_B starts to fall, then delays from its 50% point and 20-80 slews
.meas tran supply find v(vdd_dut) at={ta}
.meas tran start_other find v({{other}}) at={ta}
.meas tran start_{{probe}} find v({{probe}}) at={ta}
.meas tran delay_{{probe}} trig v(RESET_B) val={thin*vdd} fall=1 td={ta} targ v({{probe}}) val={thout*vdd} {{direction}}=1 td={ta}
.meas tran slew_{{probe}} trig v({{probe}}) val={first*vdd} {{direction}}=1 td={ta} targ v({{probe}}) val={last*vdd} {{direction}}=1 td={ta}

.end

* ubtau flip-flop clock to output: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* grid point, side state and thresholds
.param vdd={{vdd}} ramp=100p load=1f settle=1n tmax=5p
.param thin={{input_threshold}} thout={{output_threshold}} lo={{slew_lower}} hi={{slew_upper}}
.param p_{{data}}_prep=0 p_{{data}}_a=0 p_{{data}}_b=0

* capture the prepared state at t0, the first measured edge at ta, the second at tb
.param h={ramp+settle} t0=50p ta={t0+2*h} tb={ta+2*h} tstop={tb+h+10p}
.param tdata={ramp+settle/2}

{{held}}
v{{clock}} {{clock}} 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t0+h} {vdd} {t0+h+ramp} 0 {ta} 0 {ta+ramp} {vdd} {ta+h} {vdd} {ta+h+ramp} 0 {tb} 0 {tb+ramp} {vdd})
v{{data}} {{data}} 0 pwl(0 {p_{{data}}_prep} {t0+tdata} {p_{{data}}_prep} {t0+tdata+ramp} {p_{{data}}_a} {ta+tdata} {p_{{data}}_a} {ta+tdata+ramp} {p_{{data}}_b})

{{instances}}

.tran {tmax/10} {tstop} 0 {tmax}

* each output at both edges: delay from the clock, 20-80 slew (negative on a
* falling edge), settled level, supply charge and leakage before the edge
.meas tran delay_{{out}}_a trig v({{clock}}) val={thin*vdd} rise=1 td={ta} targ v(o_{{out}}) val={thout*vdd} cross=1 td={ta}
.meas tran slew_{{out}}_a trig v(o_{{out}}) val={lo*vdd} cross=1 td={ta} targ v(o_{{out}}) val={hi*vdd} cross=1 td={ta}
.meas tran end_{{out}}_a find v(o_{{out}}) at={ta+h}
.meas tran q_{{out}}_a integ i(vdd_{{out}}) from={ta} to={ta+h}
.meas tran leak_{{out}}_a avg i(vdd_{{out}}) from={ta-settle/4} to={ta}
.meas tran delay_{{out}}_b trig v({{clock}}) val={thin*vdd} rise=1 td={tb} targ v(o_{{out}}) val={thout*vdd} cross=1 td={tb}
.meas tran slew_{{out}}_b trig v(o_{{out}}) val={lo*vdd} cross=1 td={tb} targ v(o_{{out}}) val={hi*vdd} cross=1 td={tb}
.meas tran end_{{out}}_b find v(o_{{out}}) at={tb+h}
.meas tran q_{{out}}_b integ i(vdd_{{out}}) from={tb} to={tb+h}
.meas tran leak_{{out}}_b avg i(vdd_{{out}}) from={tb-settle/4} to={tb}

.end

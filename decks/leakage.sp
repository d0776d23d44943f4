* ubtau leakage per state: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}}

* each state is set up in its own window and held; the current is averaged
* over the last part of the window, once the cell has settled
.param vdd={{vdd}} tmax=50p window={{window}} quiet={{quiet}}
.param tstop={{stop}}

{{sources}}

{{instances}}

.tran 1p {tstop} 0 {tmax}

.meas tran leak_{{state}} avg i(vdd_dut) from={{{state}}_end-quiet} to={{{state}}_end}
.meas tran q_{{state}}_{{out}} find v(o_{{out}}) at={{{state}}_end}

.end

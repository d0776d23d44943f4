* ubtau leakage per state: {{cell}} at {{corner}}
.lib {{model_library}} {{models}}
.include {{netlist}}
.temp {{temperature}}
.option {{options}} method=gear

* Each state is set up in the first nanosecond of its own window and held.
* Internal nodes settle through leakage over microseconds, so the windows are
* long and gear integration keeps the supply current from ringing at the
* large steps; the current is averaged over the last part of each window.
.param vdd={{vdd}} tmax=100n load=1f window={{window}} quiet={{quiet}}
.param tstop={{stop}}

{{sources}}

{{instances}}

.tran 1p {tstop} 0 {tmax}

.meas tran leak_{{state}} avg i(vdd_dut) from={{{state}}_end-quiet} to={{{state}}_end}
.meas tran q_{{state}}_{{out}} find v(o_{{out}}) at={{{state}}_end}

.end

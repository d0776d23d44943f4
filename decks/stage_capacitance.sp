* ubtau output stage capacitance: {{cell}} pin {{pin}} at {{corner}}
.lib {{model_library}} {{models}}
.temp {{temperature}}
.option reltol=1e-6 abstol=1e-15

* one node held at bias, the other driven up and down the same slope; at
* each level the DC current is the same on both legs, so the difference of
* the pin current is the capacitive current twice
.param vdd={{vdd}} bias=0 low={{low}} high={{high}} leg={{leg}}
vdd_stage vdd_stage 0 {vdd}
vgate gate 0 {{gate_source}}
vpin pin 0 {{pin_source}}
{{devices}}

.tran {leg/2000} {2*leg} 0 {leg/2000}

* pin current at each level of the driven node, on the way up and down
{{measures}}

.end

* input capacitance ${cell} ${pin} (${side_label}) at ${corner}, transition ${transition} ns
.lib '${corner_lib}' ${section}
.include '${cells}'
.temp ${temp}
.option reltol=1e-4 abstol=1e-10

vdd vdd 0 ${vdd}
vin ${pin_node} 0 pwl(${pwl})
${side_sources}
xdut ${ports} ${cell}
cload ${out_node} 0 ${load}p

.control
set numdgt=10
tran ${tstep}p ${tstop}p 0 ${tstep}p
meas tran charge_rise integ i(vin) from=${first_from}p to=${first_end}p
meas tran charge_fall integ i(vin) from=${second_from}p to=${second_end}p
echo @@point
print charge_rise charge_fall
echo @@end
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

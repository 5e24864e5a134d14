* direct ${mechanism} run of ${cell} pin ${pin} (${side_label}) at ${corner}, transition ${transition} ns, load ${load} pF, length scale ${length_scale}
.lib '${corner_lib}' ${section}
.temp ${temp}
.param ${offset_param}=0
.option reltol=1e-4 abstol=1e-10

${wrappers}
${subckt}
vdd vdd 0 ${vdd}
vin in 0 pwl(${pwl})
${side_sources}
xdut ${ports} ${dut}
cload out 0 ${load}p

.control
set numdgt=10
${points}
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

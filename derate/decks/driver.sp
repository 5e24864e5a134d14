* driver waveform: ${cell} driven by ${cell} from a ${ramp} ns ramp, ${loads} ${cell} loads each driving ${loads} more, at ${corner}
.lib '${corner_lib}' ${section}
.include '${cells}'
.temp ${temp}
.option reltol=1e-4 abstol=1e-10

vdd vdd 0 ${vdd}
vin in 0 pwl(${pwl})
xdriver ${driver_ports} ${cell}
xdut ${dut_ports} ${cell}
${load_lines}

.control
set numdgt=10
tran ${tstep}p ${tstop}p 0 ${tstep}p
meas tran start_level find v(out) at=${start}p
meas tran end_level find v(out) at=${tstop}p
meas tran input_start when v(mid)=${input_start} fall=1
${measures}
echo @@point
${prints}
echo @@end
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

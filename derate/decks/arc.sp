* arc ${cell} ${pin} (${side_label}) at ${corner}, transition ${transition} ns, load ${load} pF
.lib '${corner_lib}' ${section}
${netlist}
.temp ${temp}
* A current tolerance of 0.1 nA, because the default 1 pA stalled the supply branch
* of sg13g2_mux2_1 and sg13g2_xor2_1 at the end of the slowest input edge, then a
* straight ramp, into the largest load.
.option reltol=1e-4 abstol=1e-10

vdd vdd 0 ${vdd}
vin ${pin_node} 0 pwl(${pwl})
${side_sources}
xdut ${ports} ${cell}
cload ${out_node} 0 ${load}p

.control
set numdgt=10
${point_values}
let npoint = ${npoint}
let k = 0
while k < npoint
${pick}
${alters}
  tran ${tstep}p ${tstop}p 0 ${tstep}p
  meas tran delay_first trig v(${pin_node}) val=${half} rise=1 targ v(${out_node}) val=${half} ${first_edge}=1
  meas tran delay_second trig v(${pin_node}) val=${half} fall=1 targ v(${out_node}) val=${half} ${second_edge}=1
  meas tran slew_first trig v(${out_node}) val=${first_start} ${first_edge}=1 targ v(${out_node}) val=${first_stop} ${first_edge}=1
  meas tran slew_second trig v(${out_node}) val=${second_start} ${second_edge}=1 targ v(${out_node}) val=${second_stop} ${second_edge}=1
  meas tran settle_first find v(${out_node}) at=${first_end}p
  meas tran settle_second find v(${out_node}) at=${second_end}p
  echo @@point
  print k dv ls delay_first delay_second slew_first slew_second settle_first settle_second
  echo @@end
  let k = k + 1
end
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

* chain of ${stages} ${cell} ${pin} (${side_label}) at ${corner}, transition ${transition} ns, wire ${wire} pF, end ${end} pF, ${label}
.lib '${corner_lib}' ${section}
.include '${cells}'
.temp ${temp}
* A current tolerance of 0.1 nA, as in the arc deck, because the default 1 pA can stall a supply branch.
.option reltol=1e-4 abstol=1e-10

vdd vdd 0 ${vdd}
vin n0 0 pwl(${pwl})
${side_sources}

* stages
${stage_lines}

* load copy
xload ${load_ports} ${cell}
cend nload 0 ${end}p

.control
set numdgt=10
let npoint = ${npoint}
let k = 0
while k < npoint
${alters}
  tran ${tstep}p ${tstop}p 0 ${tstep}p
${measures}
  echo @@point
${prints}
  echo @@end
  let k = k + 1
end
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

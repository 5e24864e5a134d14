* path to ${endpoint} of ${top} on ${library}, ${stages} stages at ${corner}, ${edge} input at ${transition} ns
.lib '${corner_lib}' ${section}
.include '${cells}'
.temp ${temp}
* A current tolerance of 0.1 nA, as in the arc deck, because the default 1 pA can stall a supply branch.
.option reltol=1e-4 abstol=1e-10

vdd vdd 0 ${vdd}
vin n0 0 pwl(${pwl})

* stages, each output net with the rest of its capacitance
${stage_lines}

.control
set numdgt=10
tran ${tstep}p ${tstop}p 0 ${tstep}p
${measures}
echo @@point
${prints}
echo @@end
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

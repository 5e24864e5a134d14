* reference devices at ${section}: threshold and saturation current
.lib '${corner_lib}' ${section}
.temp ${temp}

vdd vdd 0 ${vdd}
vgate gn 0 0
vdn dn 0 ${vds}
xn dn gn 0 0 sg13_lv_nmos w=${nmos_w}u l=${length}u
egate gp vdd gn 0 -1
vdp dp 0 ${pmos_drain}
xp dp gp vdd vdd sg13_lv_pmos w=${pmos_w}u l=${length}u

.control
set numdgt=10
dc vgate 0 ${vdd} 0.001
meas dc vth_nmos find v(gn) when i(vdn)=-${nmos_current}
meas dc vth_pmos find v(gn) when i(vdp)=${pmos_current}
echo @@point
print vth_nmos vth_pmos
alter vdn dc = ${vdd}
alter vdp dc = 0
alter vgate dc = ${vdd}
op
let idsat_nmos = -i(vdn)
let idsat_pmos = i(vdp)
print idsat_nmos idsat_pmos
echo @@end
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

* reference devices at ${section}: saturation current against length scale
.lib '${corner_lib}' ${section}
.temp ${temp}

vdd vdd 0 ${vdd}
vdn vdd_n 0 ${vdd}
xn vdd_n vdd 0 0 sg13_lv_nmos w=${nmos_w}u l=${length}u
vdp dp 0 0
xp dp 0 vdd vdd sg13_lv_pmos w=${pmos_w}u l=${length}u

.control
set numdgt=10
alter @n.xn.nsg13_lv_nmos[delvto] = ${nmos_shift}
alter @n.xp.nsg13_lv_pmos[delvto] = ${pmos_shift}
compose scales values ${scales}
let npoint = length(scales)
let k = 0
while k < npoint
  let ls = scales[k]
  let lnew = ${length}e-6 * ls
  alter @n.xn.nsg13_lv_nmos[l] = $$&lnew
  alter @n.xp.nsg13_lv_pmos[l] = $$&lnew
  op
  let idsat_nmos = -i(vdn)
  let idsat_pmos = i(vdp)
  echo @@point
  print ls idsat_nmos idsat_pmos
  echo @@end
  let k = k + 1
end
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

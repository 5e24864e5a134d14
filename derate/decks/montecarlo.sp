${head}
.control
set numdgt=10
* One seed for the chunk; mc_source draws every agauss of the mismatch section again.
setseed ${seed}
let dv = 0
let ls = 1
let k = 0
while k < ${samples}
  mc_source
${measures}
  echo @@point
  print k dv ls delay_first delay_second slew_first slew_second settle_first settle_second
  echo @@end
  let k = k + 1
end
* batch mode can exit 1 after a long control run, so quit explicitly
quit 0
.endc
.end

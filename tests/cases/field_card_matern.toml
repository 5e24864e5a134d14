# field card with a Matern threshold field and a nugget, for the synthetic fit report
# written for the tests; smoothness 0.3 lies inside the within-die paper's Table II range

[card]
kind                  = "test"
run                   = "none"

[grid]
columns               = 18
rows                  = 11
pitch_um              = 100.0

[threshold]
unit                  = "V"
mean                  = 0.0
sigma                 = 0.0178
nugget                = 0.0054
model                 = "matern"
range_um              = 600.0
smoothness            = 0.3

[length]
unit                  = "1"
mean                  = 0.0
sigma                 = 0.0063
nugget                = 0.0
model                 = "exponential"
correlation_length_um = 300.0

[random]
used                  = "kit_mismatch"

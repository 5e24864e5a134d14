# field card with a nugget in both fields and a Matern length field, for the synthesis check and the fit tests
# written for the tests; sigma as the default card's, nugget 5.4 mV as a ring's tile of 11 stages would show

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
model                 = "exponential"
correlation_length_um = 300.0

[length]
unit                  = "1"
mean                  = 0.0
sigma                 = 0.0063
nugget                = 0.002
model                 = "matern"
range_um              = 400.0
smoothness            = 1.5

[random]
used                  = "kit_mismatch"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -20
res = "bcs"
cap = "bcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -20
res = "wcs"
cap = "wcs"

[[spec]]
name = "freq_code1"
figure = "osc.freq_khz"
at = {code = 1}
max = 100
unit = "kHz"
about = "oscillation frequency at code 1"

[[spec]]
name = "amplitude"
figure = "osc.amplitude_ua"
at = {code = 16}
min = 18
max = 22
unit = "uA"
about = "peak amplitude of Io1"

[[spec]]
name = "thd"
figure = "osc.thd_pct"
at = {code = 16}
max = 1
unit = "%"
about = "THD of Io1"

[[spec]]
name = "overshoot"
figure = "osc.overshoot_pct"
at = {code = 1}
max = 20
unit = "%"
about = "largest cycle amplitude over the final one, less one"

[[spec]]
name = "quadrature_error"
figure = "chain_ac.quad_error_deg"
at = {code = 16}
min = -3
max = 3
samples = 3
statistic = "3sigma"
unit = "deg"
about = "quadrature error"

[[spec]]
name = "dc_io1p"
figure = "chain_op.dc_io1p_ua"
at = {code = 16}
min = -1
max = 1
samples = 3
statistic = "3sigma"
unit = "uA"
about = "DC current of output Io1"

[[spec]]
name = "model_frequency"
figure = "model.freq_error_pct"
at = {code = 16}
min = -3
max = 3
unit = "%"
about = "frequency of the model against the transistors"

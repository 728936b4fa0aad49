[[spec]]
name = "alpha"
figure = "budget.jitter_ps"
max = 2
unit = "ps"
about = "jitter of the whole loop"

[[spec]]
name = "gamma"
figure = "budget.jitter_ps"
max = 3
unit = "ps"
stretch = true
corners = ["tt"]
about = "the stretch figure"

[[spec]]
name = "beta"
figure = "osc.fmax_ghz"
min = 4.5
unit = "GHz"
at = {temp = [-40, 125]}
about = "fastest band"

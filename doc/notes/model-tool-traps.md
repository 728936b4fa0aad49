# Model: OpenVAF idt start value and d_cosim defaults

OpenVAF uses the initial value of `idt(x, ic)` at the operating point only. The transient then
integrates from zero, so the oscillator's phase jumped from its start value to 0 at the first time
point and the divider's first edge moved. We now add the start phase outside `idt` and give `idt`
a start value of 0.

d_cosim delays every output by its `delay` parameter, which defaults to 1 ns, so a test module
whose outputs were read 100 ps into the run showed none of them. Every d_cosim model line must set
`delay` (the model uses 1 ps). d_cosim also connects each vector port most significant bit first,
so the instance line lists `din[21]` and `dout[16]` first.

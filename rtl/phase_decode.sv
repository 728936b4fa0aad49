// Turns the monitor's eight tap samples into a signed phase code in monitor steps. We count
// ones rather than look for the thermometer edge, so a bubble from a metastable sampler moves
// the code by one step at most. The sign follows mon_lead (positive when the reference leads).
module phase_decode (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        samples,
  input  logic              lead,
  output logic signed [4:0] code
);

  logic [4:0] ones;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++) ones = ones + {4'd0, samples[i]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= lead ? ones : -ones;
  end

endmodule

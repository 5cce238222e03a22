// Behavioural Verilog, not a gate netlist, so the checker must refuse it.
module seq_case(clk, d, strobe, code);
  input clk;
  input d;
  output reg strobe;
  output reg [1:0] code;
  always @(posedge clk) begin
    strobe <= d;
    code <= {code[0], strobe};
  end
endmodule

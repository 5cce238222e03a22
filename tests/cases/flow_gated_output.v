// deliberate test bug: code[0] is decoded by an AND gate after the registers instead of
// coming from a register's Q, as a glitching control bit would be. The checker must name it.
module seq_case(clk, d, strobe, code);
  input clk;
  input d;
  output strobe;
  output [1:0] code;
  wire clk;
  wire d;
  wire strobe;
  wire [1:0] code;
  wire held;
  dff \strobe$_DFF_P_  (
    .CLK(clk),
    .D(d),
    .Q(strobe)
  );
  dff \code[1]$_DFF_P_  (
    .CLK(clk),
    .D(strobe),
    .Q(code[1])
  );
  dff \held$_DFF_P_  (
    .CLK(clk),
    .D(code[1]),
    .Q(held)
  );
  and2 _1_ (
    .A(held),
    .B(code[1]),
    .X(code[0])
  );
endmodule

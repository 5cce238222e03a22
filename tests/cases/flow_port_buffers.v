// strobe passes a hold delay and a port buffer after its register's Q, code[1] a port buffer alone,
// code[0] comes from a register's QN and code[2] from a buffer after an inverter.
module seq_case(clk, d, strobe, code);
  input clk;
  input d;
  output strobe;
  output [2:0] code;
  wire clk;
  wire d;
  wire strobe;
  wire [2:0] code;
  wire net1;
  wire net2;
  wire net3;
  wire net4;
  wire net5;
  wire net6;
  dff \strobe$_DFF_P_  (
    .CLK(clk),
    .D(d),
    .Q(net1)
  );
  buf hold7 (
    .A(net1),
    .X(net2)
  );
  buf output1 (
    .A(net2),
    .X(strobe)
  );
  dff \code[1]$_DFF_P_  (
    .CLK(clk),
    .D(net1),
    .Q(net3)
  );
  buf output3 (
    .A(net3),
    .X(code[1])
  );
  dff \code[0]$_DFF_P_  (
    .CLK(clk),
    .D(net3),
    .QN(code[0])
  );
  inv _5_ (
    .A(net3),
    .Y(net4)
  );
  dff \code[2]$_DFF_P_  (
    .CLK(clk),
    .D(net4),
    .Q(net5)
  );
  inv _6_ (
    .A(net5),
    .Y(net6)
  );
  buf output4 (
    .A(net6),
    .X(code[2])
  );
endmodule

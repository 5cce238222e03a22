// Every output bit comes straight from a register's Q, one of them through an assign.
module seq_case(clk, d, strobe, code);
  input clk;
  input d;
  output strobe;
  output [1:0] code;
  wire clk;
  wire d;
  wire strobe;
  wire [1:0] code;
  wire \code_next[1] ;
  wire held;
  (* src = "seq.sv:10.3" *)
  dff \strobe$_DFF_P_  (
    .CLK(clk),
    .D(d),
    .Q(strobe),
    .QN()
  );
  dff \code[1]$_DFF_P_  (
    .CLK(clk),
    .D(\code_next[1] ),
    .Q(held)
  );
  dff \code[0]$_DFF_P_  (
    .CLK(clk),
    .D(held),
    .Q(code[0])
  );
  inv _1_ (
    .A(strobe),
    .Y(\code_next[1] )
  );
  assign code[1] = held;
endmodule

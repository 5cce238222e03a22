// The names go without the usual backslash, because the flow's list of map cells skips escaped names.
module $_DFF_PN0_ (input D, input C, input R, output Q);
  sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q));
endmodule

// The kit has no flip-flop with an asynchronous set alone. A register that resets to 1 takes the
// scan flip-flop's preset with its scan input off, so that its output still comes from a Q and not an inverter.
module $_DFF_PN1_ (input D, input C, input R, output Q);
  sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0), .SET_B(R), .RESET_B(1'b1), .Q(Q), .Q_N());
endmodule

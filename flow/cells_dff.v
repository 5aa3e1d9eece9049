module $_DFF_PN0_ (input C, R, D, output Q);
  sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.CLK(C), .RESET_B(R), .D(D), .Q(Q));
endmodule

// scan input held off
module $_DFFSR_PNN_ (input C, S, R, D, output Q);
  sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (.CLK(C), .SET_B(S), .RESET_B(R), .D(D), .SCD(1'b0),
                                     .SCE(1'b0), .Q(Q), .Q_N());
endmodule

// Maps the open-low latches of lapwing_sar onto the kit latch with its clear unused, as the flow's platform does.
module \$_DLATCH_N_ (
    input  E,
    input  D,
    output Q
);
  sg13g2_dllrq_1 _TECHMAP_REPLACE_ (
      .D      (D),
      .GATE_N (E),
      .RESET_B(1'b1),
      .Q      (Q)
  );
endmodule

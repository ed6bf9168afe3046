// *********************************************************
// *  BSIM-CMG 999.2.1 released by nobody on no date
// *  BSIM Common Multi-Gate Model (Verilog-A)
// *********************************************************
module bsimcmg_va(d, g, s, e, t);
endmodule

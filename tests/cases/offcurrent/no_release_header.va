// *********************************************************
// *  BSIM Common Multi-Gate Model (Verilog-A)
// *  BSIM-CMG 999.2.1 released by nobody on no date
// *********************************************************

// ierl_hv_buf: power-clocked buffer and inverter. The state is loaded as PC rises, and both
// outputs return to 0 while PC is low. Delays and constraints come with its Liberty model.
module ierl_hv_buf (A, A_N, X, X_N, PC, PCN);
  input A;
  input A_N;
  input PC;
  input PCN;
  output X;
  output X_N;

  reg state;

  always @(posedge PC)
    state <= A;

  assign X = PC & state;
  assign X_N = PC & ~state;
endmodule

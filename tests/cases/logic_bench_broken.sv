module gotsag_logic_bench;
  initial undeclared = 1;
endmodule

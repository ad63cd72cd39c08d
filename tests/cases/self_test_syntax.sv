module syntax_case;
  initial $display("failures = 0")
endmodule

module figure_case;
  initial begin
    $display("warming up = 1.5");
    $display("failures = 3");
    $finish;
  end
endmodule

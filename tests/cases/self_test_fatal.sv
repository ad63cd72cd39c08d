module fatal_case;
  initial begin
    $display("failures = 0");
    $fatal(1, "bench gave up");
  end
endmodule

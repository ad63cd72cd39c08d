module no_figure_case;
  initial $finish;
endmodule

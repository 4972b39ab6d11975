// Search logic for d_cosim
`timescale 1ns / 1ps

module tc_search_cosim (
    input  logic [2:0] stimulus,
    output logic [7:0] response
);

  tc_search search (
      .clk      (stimulus[0]),
      .rst_n    (stimulus[1]),
      .tc_cmp   (stimulus[2]),
      .hold     (response[0]),
      .done     (response[1]),
      .tc_charge(response[2]),
      .tc_reset (response[3]),
      .trim     (response[7:4])
  );

endmodule

// Vector wrapper of siatra_trim for ngspice's d_cosim (one input and one output vector).

`timescale 1ns / 1ps

module siatra_trim_cosim (
    input  logic [8:0] din,   // clk rst_n trim_start comp code_load code_in[3:0]
    output logic [6:0] dout   // code_out[3:0] trim_en trim_done trim_fail
);

    logic [3:0] code_out;
    logic       trim_en, trim_done, trim_fail;

    siatra_trim trim (
        .clk       (din[8]),
        .rst_n     (din[7]),
        .trim_start(din[6]),
        .comp      (din[5]),
        .code_load (din[4]),
        .code_in   (din[3:0]),
        .code_out  (code_out),
        .trim_en   (trim_en),
        .trim_done (trim_done),
        .trim_fail (trim_fail)
    );

    assign dout = {code_out, trim_en, trim_done, trim_fail};

endmodule

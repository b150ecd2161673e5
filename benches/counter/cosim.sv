// ----------------------------------------------------------------------------
// cosim.sv  -  band check with packed pins for ngspice's d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

// d_cosim maps the first pin of each list to the vector's top bit
module sullcvco_bandcheck_cosim #(
    parameter int WINDOW = 32
) (
    input  logic [3:0]  pins_in,
    output logic [11:0] pins_out
);

    logic       ref_clk;
    logic       rst_n;
    logic       start;
    logic       div16;
    logic [3:0] code_out;
    logic       busy;
    logic       done;
    logic       fail_missing;
    logic       fail_order;
    logic [3:0] fail_code;

    assign {ref_clk, rst_n, start, div16} = pins_in;
    assign pins_out = {code_out, busy, done, fail_missing, fail_order, fail_code};

    // Thresholds are not judged in this run: a 32-cycle window counts too
    // few edges for the product's max_step and min_count.
    sullcvco_bandcheck #(.WINDOW(WINDOW)) dut (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .start        (start),
        .div16        (div16),
        .code_in      (4'd8),
        .max_step     (16'hffff),
        .min_count    (16'd0),
        .ratio        (8'd10),
        .code_out     (code_out),
        .busy         (busy),
        .done         (done),
        .fail_missing (fail_missing),
        .fail_order   (fail_order),
        .fail_code    (fail_code)
    );

    // ------------------------------------------------------------------------
    // Counts into the simulator's log
    // ------------------------------------------------------------------------
    always @(posedge ref_clk)
        if (dut.busy && dut.phase == dut.JUDGING)
            $display("count_code%0d = %0d", dut.code, dut.count);

endmodule

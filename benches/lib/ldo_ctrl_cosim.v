// Co-simulation wrapper of the synthesised controller

`timescale 1ns/10ps

// Vectors keep the port order fixed for d_cosim, most significant bit first
module ldo_ctrl_cosim (
    input  [2:0]  ctrl_in,
    output [14:0] ctrl_out
);

    ldo_ctrl ctrl (
        .clk          (ctrl_in[2]),
        .rst_n        (ctrl_in[1]),
        .cmp          (ctrl_in[0]),
        .cmp_en       (ctrl_out[14]),
        .dis          (ctrl_out[13]),
        .sense_en     (ctrl_out[12]),
        .loop_en      (ctrl_out[11]),
        .boost        (ctrl_out[10]),
        .hi           (ctrl_out[9]),
        .miller_en    (ctrl_out[8]),
        .ff_en        (ctrl_out[7]),
        .miller_clr   (ctrl_out[6]),
        .miller_short (ctrl_out[5]),
        .minp_hi      (ctrl_out[4]),
        .ss_done      (ctrl_out[3]),
        .ready        (ctrl_out[2]),
        .mode         (ctrl_out[1:0])
    );

endmodule

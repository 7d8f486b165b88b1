// d_cosim wrapper: one input and one output vector, because vlnggen sorts ports
module drytwin_ctrl_cosim (
    input  [4:0]  in_bus,
    output [57:0] out_bus
);

    drytwin_ctrl u_ctrl (
        .clk        (in_bus[0]),
        .rst_n      (in_bus[1]),
        .sleep      (in_bus[2]),
        .dec_a      (in_bus[3]),
        .dec_b      (in_bus[4]),
        .run        (out_bus[0]),
        .win_a      (out_bus[1]),
        .arm_a      (out_bus[2]),
        .cen_a      (out_bus[3]),
        .pn_a       (out_bus[4]),
        .win_b      (out_bus[5]),
        .arm_b      (out_bus[6]),
        .cen_b      (out_bus[7]),
        .pn_b       (out_bus[8]),
        .m1_a       (out_bus[17:9]),
        .m0_a       (out_bus[26:18]),
        .m1_b       (out_bus[35:27]),
        .m0_b       (out_bus[44:36]),
        .dout       (out_bus[54:45]),
        .dout_pn    (out_bus[55]),
        .dout_ch    (out_bus[56]),
        .dout_valid (out_bus[57])
    );

endmodule

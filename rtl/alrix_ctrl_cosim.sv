// =============================================================================
// alrix_ctrl_cosim.sv      Vector wrapper for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// vlnggen reorders the ports of a module, so the logic is seen through one
// input vector and one output vector. The d_cosim port lists run from the
// most significant bit down: the first node of a list is din[18] or dout[28].
//
//   din      signal           dout     signal
//                             28       preset_high
//                             27       preset_low
//   18       tap800           26       prebias
//   17       reg_we           25:18    reg_rdata[7:0]
//   16:9     reg_wdata[7:0]   17       cal_fail
//   8:5      reg_addr[3:0]    16       lock
//   4        tap400           15       bias_en
//   3        cmp              14       cp_en
//   2        late             13       preset
//   1        rst_n            12:10    pump[2:0]
//   0        clk              9:5      amp[4:0]
//                             4:0      band[4:0]

// Synthesis skips the wrapper, so alrix_ctrl stays the only top of rtl/*.sv.
`ifndef SYNTHESIS

module alrix_ctrl_cosim (
    input  logic [18:0] din,
    output logic [28:0] dout
);

    alrix_ctrl ctrl (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .late      (din[2]),
        .cmp       (din[3]),
        .tap400    (din[4]),
        .tap800    (din[18]),
        .reg_addr  (din[8:5]),
        .reg_wdata (din[16:9]),
        .reg_we    (din[17]),
        .band      (dout[4:0]),
        .amp       (dout[9:5]),
        .pump      (dout[12:10]),
        .preset    (dout[13]),
        .cp_en     (dout[14]),
        .bias_en   (dout[15]),
        .lock      (dout[16]),
        .cal_fail  (dout[17]),
        .reg_rdata (dout[25:18]),
        .prebias     (dout[26]),
        .preset_low  (dout[27]),
        .preset_high (dout[28])
    );

endmodule

`endif

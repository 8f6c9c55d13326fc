`timescale 1ns/1ps

module pdsm_logic (
  input  logic [8:0] in_vec,
  output logic [3:0] out_vec
);

  logic       ck16, rst_n, d32, bit_wb;
  logic [4:0] phase_sel;
  logic       demod_pre, cmp_ck, bit_valid, bit_q;

  assign {ck16, rst_n, d32, bit_wb, phase_sel} = in_vec;
  assign out_vec = {demod_pre, cmp_ck, bit_valid, bit_q};

  phase_select dut (
    .ck16      (ck16),
    .rst_n     (rst_n),
    .d32       (d32),
    .bit_wb    (bit_wb),
    .phase_sel (phase_sel),
    .demod_pre (demod_pre),
    .cmp_ck    (cmp_ck),
    .bit_valid (bit_valid),
    .bit_q     (bit_q)
  );

  // bit trace
  initial begin : trace
    integer file;
    file = $fopen("pdsm_bits.txt", "w");
    forever begin
      @(posedge ck16);
      #1;
      if (bit_valid === 1'b1) begin
        $fdisplay(file, "%0.3f %0d %0d", $realtime, bit_q, phase_sel);
        $fflush(file);
      end
    end
  end

endmodule

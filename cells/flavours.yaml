kit: sky130A
library: sky130_fd_sc_hd
header: tt_025C_1v80          # the kit Liberty whose units, thresholds and voltage_map names are kept

flavours:
  hvt:
    cells: [inv_1, buf_1, nand3_1, nor2_4, a21oi_1, mux2i_1, xor2_1, ebufn_2]
    supplies: [1.62, 1.80, 1.95]
  lvt:
    cells: [inv_1, buf_1, nand3_1, nor2_4, a21oi_1, mux2i_1, xor2_1, ebufn_2]
    supplies: [1.62, 1.80, 1.95]
  std:
    cells: [inv_1, buf_1, nand3_1, nor2_4, a21oi_1, mux2i_1, xor2_1, ebufn_2]
    supplies: [1.62, 1.80, 1.95]
  g5v0:
    cells: [inv_1, buf_1, nand3_1, nor2_4, ebufn_2]    # nor2_4 gives ABC its two-input gate
    supplies: [4.5, 5.0, 5.5]

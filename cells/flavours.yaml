kit: sky130A
library: sky130_fd_sc_hd
header: tt_025C_1v80          # the kit Liberty whose units, thresholds and voltage_map names are kept

flavours:
  hvt:
    cells: [inv_1, buf_1, nand3_1, nor2_4, a21oi_1, mux2i_1, xor2_1, ebufn_2]
    supplies: [1.62, 1.80, 1.95]
    timing:
      inv_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001146, 0.001639, 0.002626, 0.003757, 0.006018, 0.008609, 0.01379, 0.01973, 0.03161, 0.04522, 0.07243, 0.1036, 0.166]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      buf_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4174, 0.6641, 1.221, 1.5]
        index_2: [0.0005, 0.001111, 0.002469, 0.005485, 0.01219, 0.02708, 0.06017, 0.1337]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      nor2_4:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.08181, 0.09794, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.8497, 1.221, 1.5]
        index_2: [0.0005, 0.001265, 0.003201, 0.004834, 0.0081, 0.01223, 0.01498, 0.02049, 0.03095, 0.05186, 0.07831, 0.1312, 0.1981, 0.332]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      ebufn_2:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.1848, 0.294, 0.4174, 0.4996, 0.6641, 0.757, 0.9427, 1.128, 1.376, 1.5]
        index_2: [0.0005, 0.001149, 0.002144, 0.002642, 0.003786, 0.004549, 0.006074, 0.008703, 0.01396, 0.02001, 0.0321, 0.07378, 0.1696]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:ebufn_2 lvt:-40:1.62:ebufn_2 -j 6, run on 2026-12-20"
  lvt:
    cells: [inv_1, buf_1, nand3_1, nor2_4, a21oi_1, mux2i_1, xor2_1, ebufn_2]
    supplies: [1.62, 1.80, 1.95]
    timing:
      inv_1:
        index_1: [0.005, 0.01129, 0.02551, 0.03621, 0.05048, 0.05762, 0.08181, 0.1302, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001132, 0.001609, 0.002562, 0.005798, 0.01312, 0.02971, 0.06724, 0.1522]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      buf_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5]
        index_2: [0.0005, 0.001097, 0.002408, 0.005285, 0.0116, 0.02545, 0.05586, 0.1226]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      nand3_1:
        index_1: [0.005, 0.01129, 0.02551, 0.03621, 0.05762, 0.08181, 0.09794, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 1.5]
        index_2: [0.0005, 0.001132, 0.002562, 0.005798, 0.01312, 0.02971, 0.06724, 0.1522]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      nor2_4:
        index_1: [0.005, 0.01129, 0.02551, 0.03621, 0.05762, 0.08987, 0.106, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.00125, 0.003123, 0.004683, 0.007804, 0.0117, 0.0195, 0.02925, 0.04874, 0.07309, 0.1218, 0.1827, 0.3044]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      a21oi_1:
        index_1: [0.005, 0.01129, 0.02551, 0.03621, 0.05762, 0.08181, 0.1141, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.000846, 0.001019, 0.001724, 0.002076, 0.004229, 0.008617, 0.01756, 0.03577, 0.07288]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      mux2i_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.08181, 0.1302, 0.1666, 0.1848, 0.2212, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001019, 0.002076, 0.004229, 0.008617, 0.01756, 0.03577, 0.07288]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      xor2_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.08181, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001025, 0.002102, 0.004308, 0.008833, 0.01811, 0.03712, 0.07611]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      ebufn_2:
        index_1: [0.005, 0.01129, 0.02551, 0.04692, 0.05762, 0.1302, 0.1848, 0.294, 0.4174, 0.5819, 0.6641, 0.757, 0.9427, 1.128, 1.252, 1.5]
        index_2: [0.0005, 0.001132, 0.001609, 0.002562, 0.003641, 0.00436, 0.005798, 0.008239, 0.01312, 0.01865, 0.02971, 0.04222, 0.06724, 0.1522]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:ebufn_2 lvt:-40:1.62:ebufn_2 -j 6, run on 2026-12-20"
  std:
    cells: [inv_1, buf_1, nand3_1, nor2_4, a21oi_1, mux2i_1, xor2_1, ebufn_2]
    supplies: [1.62, 1.80, 1.95]
    timing:
      inv_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001153, 0.001655, 0.002658, 0.003815, 0.00613, 0.0088, 0.01414, 0.02029, 0.03259, 0.04678, 0.07516, 0.1733]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      buf_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001118, 0.002499, 0.005588, 0.01249, 0.02793, 0.06244, 0.1396]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      nand3_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.08181, 0.1302, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001118, 0.002499, 0.005588, 0.01249, 0.02793, 0.06244, 0.1396]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      nor2_4:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.06568, 0.08181, 0.09794, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001273, 0.003241, 0.004911, 0.008252, 0.0125, 0.02101, 0.03184, 0.05349, 0.08106, 0.1362, 0.2064, 0.3467]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      a21oi_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.08181, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001038, 0.00141, 0.002154, 0.002926, 0.004471, 0.006074, 0.009281, 0.01926, 0.03999, 0.083]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      mux2i_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.08181, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001038, 0.002154, 0.004471, 0.009281, 0.01926, 0.03999, 0.083]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      xor2_1:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4174, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001044, 0.002181, 0.004555, 0.009514, 0.01987, 0.0415, 0.08667]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      ebufn_2:
        index_1: [0.005, 0.01129, 0.02551, 0.03621, 0.05762, 0.1302, 0.1848, 0.294, 0.4174, 0.6641, 0.9114, 1.035, 1.221, 1.5]
        index_2: [0.0005, 0.001149, 0.001647, 0.002642, 0.003786, 0.006074, 0.008703, 0.01396, 0.02001, 0.0321, 0.07378, 0.1696]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:ebufn_2 lvt:-40:1.62:ebufn_2 std:25:1.80:ebufn_2 -j 6, run on 2026-12-20"
  g5v0:
    cells: [inv_1, buf_1, nand3_1, nor2_4, ebufn_2]    # nor2_4 gives ABC its two-input gate
    supplies: [4.5, 5.0, 5.5]
    timing:
      inv_1:
        index_1: [0.005, 0.01129, 0.02551, 0.03621, 0.05762, 0.1302, 0.294, 0.4174, 0.6641, 0.8497, 1.221, 1.5]
        index_2: [0.0005, 0.001097, 0.002408, 0.003367, 0.005285, 0.00739, 0.0116, 0.01622, 0.02545, 0.05586, 0.1226]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      nand3_1:
        index_1: [0.005, 0.01129, 0.02551, 0.03621, 0.05762, 0.07375, 0.106, 0.1302, 0.294, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001038, 0.002154, 0.004471, 0.009281, 0.01926, 0.03999, 0.083]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"
      ebufn_2:
        index_1: [0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 0.9427, 1.5]
        index_2: [0.0005, 0.001111, 0.002469, 0.005485, 0.01219, 0.02708, 0.06017, 0.1337]
        run: ".venv/bin/python -m idle_leakage_lib.refine --cells cells/flavours.yaml --timing hvt:125:1.95:nor2_4,inv_1,buf_1 lvt:-40:1.62 std:25:1.80 g5v0:25:5.0 -j 8, run on 2026-12-20"

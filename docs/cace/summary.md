
# CACE Summary for lolatch

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| LS1 shifter.function_ok at typical | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at slow | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at fast | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at sf | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at fs | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS2 shifter.data_delay_vddl07_s at slow | ngspice              | data_delay           |               ​ |          ​ |            ​ |          ​ |       350 ps | 302.734 ps |   Pass ✅    |
| LS2 shifter.data_delay_vddl12_s at typical | ngspice              | data_delay           |               ​ |          ​ |            ​ |          ​ |        60 ps | 103.600 ps |   Fail ❌    |
| LS3 shifter.clk_path_vddl07_s at slow | ngspice              | clk_path             |               ​ |          ​ |            ​ |          ​ |       400 ps | 381.306 ps |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at typical | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    2.33288 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at slow | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    0.16003 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at fast | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    3.31057 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at sf | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    1.52727 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at fs | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    3.36125 |   Pass ✅    |
| LS5 block.clk_skew_s at typical | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |   6.913 ps |   Pass ✅    |
| LS5 block.clk_skew_s at slow | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |   8.931 ps |   Pass ✅    |
| LS5 block.clk_skew_s at fast | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |   6.376 ps |   Pass ✅    |
| LS5 block.clk_skew_s at sf | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |   5.639 ps |   Pass ✅    |
| LS5 block.clk_skew_s at fs | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |  10.991 ps |   Pass ✅    |
| LS6 shifter.static_current_a at typical | ngspice              | static_current       |               ​ |          ​ |            ​ |          ​ |       0.5 nA |   0.485 nA |   Pass ✅    |
| LS6 shifter.static_current_125c_a at fast | ngspice              | static_current       |               ​ |          ​ |            ​ |          ​ |        50 nA | 115.638 nA |   Fail ❌    |
| B3 block.clk_to_q_vddl07_s at slow | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ |       500 ps | 478.847 ps |   Pass ✅    |
| B3 block.clk_to_q_vddl12_s at typical | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ |       120 ps | 216.423 ps |   Fail ❌    |
| B4 block.energy_per_cycle_j at typical | ngspice              | energy               |               ​ |          ​ |            ​ |          ​ |           60 |    61.6371 |   Fail ❌    |
| bit errors           | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| clk_l -> q           | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ | 500.00000000000006 ps | 507.759 ps |   Fail ❌    |


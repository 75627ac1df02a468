
# CACE Summary for lolatch

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| LS1 shifter.function_ok at typical | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at slow | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at fast | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at sf | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS1 shifter.function_ok at fs | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| LS2 shifter.data_delay_vddl07_s at slow | ngspice              | data_delay           |               ​ |          ​ |            ​ |          ​ |       350 ps | 308.329 ps |   Pass ✅    |
| LS2 shifter.data_delay_vddl12_s at typical | ngspice              | data_delay           |               ​ |          ​ |            ​ |          ​ |       125 ps | 121.471 ps |   Pass ✅    |
| LS3 shifter.clk_path_vddl07_s at slow | ngspice              | clk_path             |               ​ |          ​ |            ​ |          ​ |       400 ps | 372.795 ps |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at typical | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    1.81014 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at slow | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    1.43594 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at fast | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    3.39339 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at sf | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    1.64786 |   Pass ✅    |
| LS4 shifter.dcd_vddl07 at fs | ngspice              | dcd                  |               ​ |          ​ |            ​ |          ​ |            5 |    2.34329 |   Pass ✅    |
| LS5 block.clk_skew_s at typical | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |   6.992 ps |   Pass ✅    |
| LS5 block.clk_skew_s at slow | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |  10.827 ps |   Pass ✅    |
| LS5 block.clk_skew_s at fast | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |   7.306 ps |   Pass ✅    |
| LS5 block.clk_skew_s at sf | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |   7.933 ps |   Pass ✅    |
| LS5 block.clk_skew_s at fs | ngspice              | skew                 |               ​ |          ​ |            ​ |          ​ |        15 ps |  10.989 ps |   Pass ✅    |
| LS6 shifter.static_current_a at typical | ngspice              | static_current       |               ​ |          ​ |            ​ |          ​ |       0.5 nA |   0.821 nA |   Fail ❌    |
| LS6 shifter.static_current_125c_a at fast | ngspice              | static_current       |               ​ |          ​ |            ​ |          ​ |       150 nA | 176.332 nA |   Fail ❌    |
| B3 block.clk_to_q_vddl07_s at slow | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ |       705 ps | 474.888 ps |   Pass ✅    |
| B3 block.clk_to_q_vddl12_s at typical | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ |       290 ps | 236.417 ps |   Pass ✅    |
| B4 block.energy_per_cycle_j at typical | ngspice              | energy               |               ​ |          ​ |            ​ |          ​ |          105 |    81.4884 |   Pass ✅    |
| bit errors           | ngspice              | errors               |               ​ |          ​ |            ​ |          ​ |            0 |        0.0 |   Pass ✅    |
| clk_l -> q           | ngspice              | clk_to_q             |               ​ |          ​ |            ​ |          ​ |     705.0 ps | 499.890 ps |   Pass ✅    |


## Plots

library (mini) {
  cell ("ff_x") {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (tab2x2) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.003");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
}

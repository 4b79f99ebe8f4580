/* Test input for tools/synth/cosim_wrap.py: pin capacitances and directions in Liberty form. */
library (mini) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbpq_1) {
    pin (Q) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.009;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.005;
    }
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_tielo) {
    pin (L_LO) {
      direction : "output";
    }
  }
  cell (sg13g2_buf_2) {
    pin (X) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
  cell (sg13g2_buf_odd) {
    pin (X) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
}

library (block_kit_case) {
  leakage_power_unit : "1pW";
  cell (sg13g2_tiehi) {
    cell_leakage_power : 58;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sg13g2_tielo) {
    cell_leakage_power : 57;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (sg13g2_inv_1) {
    cell_leakage_power : 63;
    leakage_power () {
      value : 82;
      when : "A&!Y";
    }
    leakage_power () {
      value : 43;
      when : "!A&Y";
    }
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
  cell (sg13g2_nand2_1) {
    cell_leakage_power : 81;
    leakage_power () {
      value : 49;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 68;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 43;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 165;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell (sg13g2_antennanp) {
    cell_leakage_power : 4;
    leakage_power () {
      value : 4.2;
      when : "A";
    }
    leakage_power () {
      value : 4.1;
      when : "!A";
    }
    pin (A) {
      direction : "input";
    }
  }
}

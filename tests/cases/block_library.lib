library (block_case) {
  leakage_power_unit : "1pW";
  cell (efi_tiehi_1) {
    cell_leakage_power : 5;
    leakage_power () {
      value : 5;
    }
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (efi_tielo_1) {
    cell_leakage_power : 1;
    leakage_power () {
      value : 1;
    }
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (efi_inv_1) {
    cell_leakage_power : 35;
    leakage_power () {
      value : 20;
      when : "!A";
    }
    leakage_power () {
      value : 50;
      when : "A";
    }
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (efi_nand2_eq) {
    cell_leakage_power : 14.25;
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 8;
      when : "!A&B";
    }
    leakage_power () {
      value : 9;
      when : "A&!B";
    }
    leakage_power () {
      value : 30;
      when : "A&B";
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
  cell (efi_ant_1) {
    cell_leakage_power : 4;
    pin (A) {
      direction : "input";
    }
  }
  cell (efi_fill_1) {
    cell_leakage_power : 0;
  }
}

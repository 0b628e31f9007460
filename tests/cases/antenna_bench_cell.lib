library (antenna_bench_cell) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (efi_ant_1) {
    area : 3.6288;
    cell_leakage_power : 50.25;
    leakage_power () {
      value : 0.5;
      when : "!A";
    }
    leakage_power () {
      value : 100;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00075;
    }
  }
}

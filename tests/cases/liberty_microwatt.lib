library (microwatt_case) {
  leakage_power_unit : "1uW";
  cell (efi_inv_1) {
    leakage_power () {
      value : 2.5e-5;
      when : "!A";
    }
    leakage_power () {
      value : 4e-5;
      when : "A";
    }
  }
}

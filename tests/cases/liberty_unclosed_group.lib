library (efidle_case) {
  time_unit : "1ns";
  cell (efi_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
  }
}

library (efidle_case) {
  time_unit : "1ns";
  cell (efi_inv_1) {
    area : 5.4432;
  }
}
cell (efi_nand2_eq) {
  area : 7.2576;
}

library (efidle_case) {
  cell (efi_latch) {
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    area : 9.0;
  }
}

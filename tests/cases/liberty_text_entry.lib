library (efidle_case) {
  cell (efi_inv_1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0197, 0.0954, 0.1474", \
            "0.0410, 0.1292, n/a" \
          );
        }
      }
    }
  }
}

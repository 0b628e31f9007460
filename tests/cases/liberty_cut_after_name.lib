library (efi_cut) {
  delay_model

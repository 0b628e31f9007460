library (block_fillers_case) {
  leakage_power_unit : "1pW";
  cell (efi_fill_1) {
    area : 1.8144;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (efi_decap_4) {
    area : 7.2576;
    cell_footprint : "decap";
    cell_leakage_power : 131.038;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
  }
  cell (efi_decap_8) {
    area : 14.5152;
    cell_footprint : "decap";
    cell_leakage_power : 346.508;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : false;
  }
  cell (efi_fill_2) {
    area : 3.6288;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    is_filler_cell : true;
    is_decap_cell : true;
  }
}

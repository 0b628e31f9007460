library (verilog_cells) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (efi_first_last) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (DELAY) {
          index_1 ("0.0966, 0.3, 0.6");
          index_2 ("0.001, 0.01, 0.0234");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        cell_fall (DELAY) {
          index_1 ("0.0966, 0.3, 0.6");
          index_2 ("0.001, 0.01, 0.0234");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
      }
    }
  }
  cell (efi_last_first) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (DELAY) {
          index_1 ("0.01, 0.05, 0.0966");
          index_2 ("0.0234, 0.05, 0.1");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        cell_fall (DELAY) {
          index_1 ("0.01, 0.05, 0.0966");
          index_2 ("0.0234, 0.05, 0.1");
          values ( \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.433" \
          );
        }
      }
    }
  }
  cell (efi_off_grid) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (DELAY) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0234, 0.05");
          values ( \
            "0.511, 0.512", \
            "0.521, 0.522" \
          );
        }
        cell_fall (DELAY) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0234, 0.05");
          values ( \
            "0.611, 0.612", \
            "0.621, 0.622" \
          );
        }
      }
    }
  }
  cell (efi_inv_n) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A_N";
        cell_rise (DELAY) {
          index_1 ("0.0966, 0.3");
          index_2 ("0.0234, 0.05");
          values ( \
            "0.711, 0.712", \
            "0.721, 0.722" \
          );
        }
        cell_fall (DELAY) {
          index_1 ("0.0966, 0.3");
          index_2 ("0.0234, 0.05");
          values ( \
            "0.811, 0.812", \
            "0.821, 0.822" \
          );
        }
      }
    }
  }
  cell (efi_tie_case) {
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
}

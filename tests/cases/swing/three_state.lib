/* ---------------------------------------------------------------------
 * three_state.lib  Liberty of the three_state case, pins only
 * --------------------------------------------------------------------- */

library (swing_cases) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (three_state) {
    pin (A) {
      direction : input ;
    }
    pin (EN) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      three_state : "!EN" ;
    }
  }
}

# small_det

Two sg13_lv_nmos pull-downs with their gates on VTEST.

## Layout

Three columns wide.

/* A library cut off inside a pin group */
library ("oxflo_tt_025C_1v80") {
    delay_model : "table_lookup";
    cell ("oxf_inv_x1") {
        area : 3.1968000000;
        pin (

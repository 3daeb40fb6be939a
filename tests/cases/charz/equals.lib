/* An attribute written with = instead of : */
library ("oxflo_tt_025C_1v80") {
    delay_model : "table_lookup";
    cell ("oxf_inv_x1") {
        area = 3.1968000000;
        cell_footprint : "oxf_inv";
    }
}

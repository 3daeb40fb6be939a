/* A library whose only cell is the buffer */
library ("oxflo_tt_025C_1v80") {
    delay_model : "table_lookup";
    cell ("oxf_buf_x2") {
        area : 6.3936000000;
        cell_footprint : "oxf_buf";
    }
}

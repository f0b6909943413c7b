/* Pathology: comment opened on line 3 never closed; error must name line 3. */
library ("bad") {
    /* unclosed
    time_unit : "1ns";
}

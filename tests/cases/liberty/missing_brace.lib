/* Pathology: the library group is never closed; error at end of file (line 4). */
library ("bad") {
    time_unit : "1ns";
    voltage_unit : "1V";

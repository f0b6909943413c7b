/* Pathology: simple attribute without ";" on line 3; error must name line 3. */
library ("bad") {
    time_unit : "1ns"
    voltage_unit : "1V";
}

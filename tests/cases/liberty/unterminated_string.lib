/* Pathology: string never closed; error must name the line where the quote opens (3). */
library ("bad") {
    time_unit : "1ns;
    voltage_unit : "1V";
}

/* A library header whose attribute on line 5 has lost its `;`
   and runs into the next attribute on the same line. */
library (garbled) {
  time_unit : "1ps";
  nom_voltage : 0.7 nom_temperature : 25;
  voltage_unit : "1V";
}

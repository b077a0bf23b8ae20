library ("header_garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf";
    operating_conditions ("typical") {
        voltage : 1.8000000000;
    nom_voltage : 1.8000000000;

library ("functions_nine") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");

    cell ("sky130_fd_sc_hd__a2111o_1") {
        area : 11.2608;
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("C1") {
            direction : "input";
        }
        pin ("D1") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A1&A2) | (B1) | (C1) | (D1)";
        }
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        area : 15.0144;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632;
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
        }
    }
    cell ("sky130_fd_sc_hd__nand3b_1") {
        area : 7.5072;
        pin ("A_N") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A_N) | (!B) | (!C)";
        }
    }
    cell ("sky130_fd_sc_hd__o21ai_4") {
        area : 16.2656;
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!A2) | (!B1)";
        }
    }
    cell ("sky130_fd_sc_hd__xnor2_1") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
        }
    }
}

/* Coverage test library, written by hand with made-up values.
   The whens of cov3_missing cover every state of A, B, C but A=1 B=0 C=1. */
library ("coverage_missing") {
    leakage_power_unit : "1nW";
    cell ("cov3_missing") {
        leakage_power () {
            value : 0.0011000000;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0012000000;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0013000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0014000000;
            when : "A B";
        }
        leakage_power () {
            value : 0.0015000000;
            when : "!A&!B&C";
        }
        cell_leakage_power : 0.0013000000;
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("C") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(A&B) | C"; }
    }
}

/* Coverage test library, written by hand with made-up values.
   The whens of cov3_overlap cover every state of A, B, C, and A=0 B=1 C=1 and A=1 B=1 C=1 twice. */
library ("coverage_overlap") {
    leakage_power_unit : "1nW";
    cell ("cov3_overlap") {
        leakage_power () {
            value : 0.0021000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0022000000;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0023000000;
            when : "A&B";
        }
        leakage_power () {
            value : 0.0024000000;
            when : "B&C";
        }
        cell_leakage_power : 0.0022500000;
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("C") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(A&B) | C"; }
    }
}

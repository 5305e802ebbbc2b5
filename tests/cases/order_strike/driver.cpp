// Prints the two-order cases of strike_orders.h, one line each: gate, case, holds (1/0), the result,
// the greatest input, the least (tab-separated). tests/order_strike_test.py compiles it with a copy of
// src/strike/result.cpp whose reducers take min for max (a deliberate test bug) and reads the lines.
#include <iostream>

#include "strike_orders.h"

int main() {
    for (const auto& c : strike_orders::all())
        std::cout << c.gate << "\t" << c.name << "\t" << c.holds << "\t" << c.got << "\t" << c.greatest << "\t"
                  << c.least << "\n";
    return 0;
}

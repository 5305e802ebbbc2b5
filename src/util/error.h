// One exception type for every user-facing error: main() prints it on one line and exits 2.
#pragma once
#include <stdexcept>
#include <string>

namespace mbg {
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};
// A net that cannot be routed: not bad input, but a failed run (exit status 1).
struct RouteFailure : Error {
    using Error::Error;
};
}  // namespace mbg

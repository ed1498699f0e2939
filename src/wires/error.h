// ---------------------------------------------------------------------------
// error.h     error messages of the wires part
// ---------------------------------------------------------------------------

#pragma once

#include <sstream>
#include <stdexcept>
#include <string>

namespace degray::wires {

template <typename... Parts>
[[noreturn]] void fail(const Parts&... parts) {
  std::ostringstream message;
  (message << ... << parts);
  throw std::runtime_error(message.str());
}

// "FILE:LINE: message", as a compiler gives it.
template <typename... Parts>
[[noreturn]] void failAt(const std::string& file, int line, const Parts&... parts) {
  fail(file, ':', line, ": ", parts...);
}

}  // namespace degray::wires

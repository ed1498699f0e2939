// ---------------------------------------------------------------------------
// context.h     the context SDC subset of one block
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <vector>

#include "wires/wiring.h"

namespace degray::wires {

// Values in the library's units, ns and pF, as the SDC gives them. A physical input with no
// entry is open.
struct PortContext {
  std::string physical;
  bool driven          = false;
  double transition    = 0;       // set_input_transition
  double arrival       = 0;       // set_input_delay
  double load          = 0;       // set_load
  double required      = 0;       // set_output_delay
  bool has_transition  = false;
  bool has_arrival     = false;
  bool has_load        = false;
  bool has_required    = false;
};

struct Context {
  std::string file;
  std::string name;                               // the file's stem
  std::map<std::string, PortContext> ports;       // by physical port
};

// Reads set_input_transition, set_input_delay, set_load and set_output_delay on physical ports
// of WIRING. Any other command, a port that is not physical, an input command on an output or
// the reverse, and two driven physical ports of one logical input are refused with
// "file:line: message".
Context readContext(const std::string& file, const Wiring& wiring);

}  // namespace degray::wires

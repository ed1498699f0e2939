// ---------------------------------------------------------------------------
// kit.h     process kit descriptor and corner selection
// ---------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

namespace degray::liberty {

// ---------------------------------------------------------------------------
// Kit descriptor
// ---------------------------------------------------------------------------

// Every path is absolute, with $PDK_ROOT already expanded.
struct Kit {
  std::string name;              // sky130hd, as signoff names it
  std::string root;              // value of $PDK_ROOT
  std::string library;           // sky130_fd_sc_hd
  std::string liberty_folder;
  std::string typical_marker;    // tt_
  std::string lef_file;
  std::string model_file;
  std::string model_section;
  std::string power_pin;         // VPWR
  std::string ground_pin;        // VGND
  std::string nwell_pin;         // VPB
  std::string pwell_pin;         // VNB
  std::string spice_file;        // the kit's cell netlists, for transistor counts
};

// Throws std::runtime_error naming the kit when it is unknown or its files are absent.
Kit findKit(const std::string& name);

// PATH with the kit's root written as $PDK_ROOT, so that reports name no machine path. A path
// outside the root is returned as it is.
std::string rootRelative(const Kit& kit, const std::string& path);

// ---------------------------------------------------------------------------
// Corner read from a Liberty header
// ---------------------------------------------------------------------------

// Thresholds are shares of the swing (0.5 for 50 %).
struct Thresholds {
  double input_rise;
  double input_fall;
  double output_rise;
  double output_fall;
  double lower_rise;
  double lower_fall;
  double upper_rise;
  double upper_fall;
};

// Values are SI (V, C, s, F, ohm); the *_text members keep the header's own spelling.
struct Corner {
  std::string name;              // tt_025C_1v80
  std::string file;
  double voltage                 = 0;
  double temperature             = 0;
  double process                 = 1;
  double time_unit               = 0;
  double capacitance_unit        = 0;
  double resistance_unit         = 0;
  double voltage_unit            = 0;
  double current_unit            = 0;
  double leakage_power_unit      = 0;
  std::string time_unit_text;              // "1ns"
  std::string voltage_unit_text;           // "1V"
  std::string current_unit_text;           // "1mA"
  std::string resistance_unit_text;        // "1kohm"
  std::string leakage_power_unit_text;     // "1nW"
  double capacitive_load_scale   = 1;      // capacitive_load_unit(1, "pf")
  std::string capacitive_load_text;        // "pf"
  Thresholds thresholds{};
  double slew_derate             = 1;
  double default_max_transition  = 0;      // s
};

// Reads the library header, up to the first cell group. Throws with "file:line: message".
Corner readHeader(const std::string& file);

// Lists the kit's typical Liberty files, reads each header and picks the lowest voltage,
// then the lowest temperature.
Corner selectCorner(const Kit& kit);

// Picks among headers already read; exposed for tests.
Corner pickLowest(const std::vector<Corner>& corners);

// ---------------------------------------------------------------------------
// Cell area from the kit LEF
// ---------------------------------------------------------------------------

// um2 from the macro's SIZE. Throws naming the file and the macro when it is absent.
double readLefArea(const std::string& lef_file, const std::string& macro);

}  // namespace degray::liberty

// ---------------------------------------------------------------------------
// writer.h     NLDM Liberty writer
// ---------------------------------------------------------------------------

#pragma once

#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "liberty/kit.h"

namespace degray::liberty {

// ---------------------------------------------------------------------------
// Library model, SI units
// ---------------------------------------------------------------------------

// values(i, j) belongs to index_1[i] (input_net_transition, s) and index_2[j]
// (total_output_net_capacitance, F).
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  Eigen::MatrixXd values;
};

struct Timing {
  std::string related_pin;
  std::string timing_sense;      // positive_unate, negative_unate, non_unate
  std::string timing_type;       // combinational, three_state_enable, three_state_disable
  Table cell_rise;
  Table cell_fall;
  Table rise_transition;
  Table fall_transition;
};

struct Pin {
  std::string name;
  std::string direction;
  std::string function;
  std::string three_state;
  double capacitance        = 0;   // F
  double rise_capacitance   = 0;
  double fall_capacitance   = 0;
  double max_capacitance    = 0;   // F, outputs only
  double max_transition     = 0;   // s, outputs only
  std::vector<Timing> timings;
};

struct Cell {
  std::string name;
  double area = 0;                 // um2
  std::vector<Pin> pins;
};

struct Library {
  std::string name;
  std::string comment;             // written as /* ... */ lines before the library group
  Corner corner;
  Kit kit;
  std::vector<Cell> cells;
};

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

// Cells and pins are sorted by name and every number is printed with fixed precision,
// so equal libraries give equal bytes.
class LibertyWriter {
public:
  explicit LibertyWriter(std::ostream& stream);
  void write(const Library& library);

private:
  using Grid = std::pair<std::string, std::string>;   // index_1 and index_2 as printed

  void collect(const Library& library);
  Grid gridOf(const Table& table) const;
  std::string templateName(const Table& table) const;
  void header(const Library& library);
  void templates();
  void cell(const Library& library, const Cell& cell);
  void pgPins(const Kit& kit);
  void pin(const Library& library, const Pin& pin);
  void timing(const Library& library, const Timing& timing);
  void table(const Library& library, const std::string& kind, const Table& table);

  std::ostream& stream_;
  std::vector<Grid> grids_;
  double time_unit_ = 0;
  double capacitance_unit_ = 0;
};

// Writes to a file; throws naming the file when it can't be written.
void writeLibrary(const Library& library, const std::string& file);

}  // namespace degray::liberty

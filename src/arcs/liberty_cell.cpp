// ---------------------------------------------------------------------------
// liberty_cell.cpp     Liberty cell from the tables of one cell
// ---------------------------------------------------------------------------

#include "arcs/work.h"

#include <algorithm>
#include <stdexcept>

#include "liberty/reader.h"

namespace degray::arcs {

// ---------------------------------------------------------------------------
// Liberty cell
// ---------------------------------------------------------------------------

void CellCharacteriser::Work::assemble() {
  liberty::Cell& cell = report_.liberty;
  cell.name = cell_;
  cell.area = subject_.area < 0 ? liberty::readLefArea(owner_.kit_.lef_file, cell_)
                                : subject_.area;

  for (const liberty::PinFunction& source : function_.pins) {
    liberty::Pin pin;
    pin.name = source.name;
    pin.direction = source.direction;
    pin.function = source.function;
    pin.three_state = source.three_state;
    if (source.direction == "input") {
      auto [rise, fall] = capacitance_.at(source.name);
      pin.rise_capacitance = rise;
      pin.fall_capacitance = fall;
      pin.capacitance = 0.5 * (rise + fall);
      cell.pins.push_back(pin);
      continue;
    }

    // A three-state output carries its capacitance, and its tables are indexed by total load.
    const auto carried = output_capacitance_.find(source.name);
    const double offset = carried == output_capacitance_.end() ? 0.0 : carried->second;
    pin.capacitance = offset;
    pin.max_capacitance = max_capacitance_.at(source.name) + offset;
    pin.max_transition = owner_.corner_.default_max_transition;
    auto shifted = [offset](const Table& table, const Eigen::MatrixXd& values) {
      return liberty::Table{table.slews, totalLoadIndex(table.loads, offset), values};
    };

    for (ArcType type : {ArcType::Combinational, ArcType::Enable, ArcType::Disable})
      for (const std::string& input : inputs_) {
        const Table* rise = nullptr;
        const Table* fall = nullptr;
        std::vector<Candidate> all;
        for (const Table& table : tables_)
          if (table.output == source.name && table.input == input && table.type == type) {
            (table.edge == Edge::Rise ? rise : fall) = &table;
            all.insert(all.end(), table.candidates.begin(), table.candidates.end());
          }
        if (!rise && !fall)
          continue;
        if ((rise && rise->failed()) || (fall && fall->failed()))
          continue;
        if (!rise || !fall)
          throw std::logic_error(cell_ + ": " + timingTypeName(type) + " arc " + input + " to " +
                                 source.name + " reaches one output edge only");

        liberty::Timing timing;
        timing.related_pin = input;
        timing.timing_type = timingTypeName(type);
        if (type == ArcType::Combinational) {
          // The candidates' sense must be the function's own unateness in the input. A pulse
          // gives both edges where the function may not read the input at all.
          timing.timing_sense = senseOf(all);
          const bool pulses = std::any_of(all.begin(), all.end(),
                                          [](const Candidate& candidate) { return candidate.pulse; });
          const std::string expected =
              pulses ? "non_unate" : senseName(unateness(*expressions_.at(source.name), input));
          if (timing.timing_sense != expected)
            throw std::logic_error(cell_ + ": arc " + input + " to " + source.name + " gives " +
                                   timing.timing_sense + " against the function's " + expected);
        } else {
          timing.timing_sense = threeStateSense(three_states_.at(source.name), input, type);
        }
        timing.cell_rise = shifted(*rise, rise->delay);
        timing.cell_fall = shifted(*fall, fall->delay);

        // A released output makes no edge of its own, so a disable's transitions are the
        // scalar 0, which adds nothing to the slew that OpenSTA takes at the output.
        if (type == ArcType::Disable) {
          timing.rise_transition = liberty::Table{{}, {}, Eigen::MatrixXd::Zero(1, 1)};
          timing.fall_transition = timing.rise_transition;
        } else {
          timing.rise_transition = shifted(*rise, rise->slew);
          timing.fall_transition = shifted(*fall, fall->slew);
        }
        pin.timings.push_back(timing);
      }
    cell.pins.push_back(pin);
  }
}

}  // namespace degray::arcs

// ---------------------------------------------------------------------------
// block.cpp     block functions and sensitised-path candidates
// ---------------------------------------------------------------------------

#include "arcs/block.h"

#include <algorithm>
#include <functional>
#include <sstream>
#include <stdexcept>

namespace degray::arcs {

namespace {

// ---------------------------------------------------------------------------
// Netlist view
// ---------------------------------------------------------------------------

struct Driver {
  const wires::Instance* instance = nullptr;
  const liberty::PinFunction* pin = nullptr;
};

class View {
 public:
  View(const wires::Block& block, const CellFunctions& cells, const std::set<std::string>& feedback)
      : block_(block), cells_(cells), feedback_(feedback) {
    for (const std::string& port : block.ports)
      if (block.directions.at(port) == "input") inputs_.insert(port);
    for (const wires::Instance& instance : block.instances) {
      const auto cell = cells.find(instance.cell);
      if (cell == cells.end())
        throw std::runtime_error(block.file + ": cell " + instance.cell + " of " + instance.name +
                                 " has no function");
      for (const liberty::PinFunction& pin : cell->second.pins) {
        if (pin.direction != "output") continue;
        const auto net = instance.pins.find(pin.name);
        if (net == instance.pins.end()) continue;
        if (drivers_.count(net->second))
          throw std::runtime_error("net " + net->second + " of " + block.name +
                                   " has two drivers");
        if (inputs_.count(net->second))
          throw std::runtime_error("input " + net->second + " of " + block.name +
                                   " is driven by " + instance.name);
        drivers_[net->second] = {&instance, &pin};
      }
    }
  }

  const wires::Block& block() const { return block_; }
  bool isInput(const std::string& net) const { return inputs_.count(net) > 0; }
  bool isFeedback(const std::string& net) const { return feedback_.count(net) > 0; }

  const Driver& driver(const std::string& net) const {
    const auto found = drivers_.find(net);
    if (found == drivers_.end())
      throw std::runtime_error("net " + net + " of " + block_.name + " has no driver");
    return found->second;
  }

  const liberty::CellFunction& cell(const wires::Instance& instance) const {
    return cells_.at(instance.cell);
  }

  // Signal input pins of an instance, in the cell's order.
  std::vector<std::string> inputPins(const wires::Instance& instance) const {
    std::vector<std::string> pins;
    for (const liberty::PinFunction& pin : cell(instance).pins)
      if (pin.direction == "input") pins.push_back(pin.name);
    return pins;
  }

 private:
  const wires::Block& block_;
  const CellFunctions& cells_;
  const std::set<std::string>& feedback_;
  std::set<std::string> inputs_;
  std::map<std::string, Driver> drivers_;
};

// ---------------------------------------------------------------------------
// Substitution
// ---------------------------------------------------------------------------

// Replaces every variable by LOOKUP's expression, folding constants on the way.
ExpressionPtr substitute(const Expression& expression,
                         const std::function<ExpressionPtr(const std::string&)>& lookup) {
  using Kind = Expression::Kind;
  switch (expression.kind()) {
    case Kind::Constant:
      return Expression::constant(expression.value());
    case Kind::Variable:
      return lookup(expression.name());
    case Kind::Not: {
      const ExpressionPtr operand = substitute(*expression.left(), lookup);
      if (operand->kind() == Kind::Constant) return Expression::constant(!operand->value());
      if (operand->kind() == Kind::Not) return operand->left();
      return Expression::negation(operand);
    }
    default:
      break;
  }
  const ExpressionPtr left  = substitute(*expression.left(), lookup);
  const ExpressionPtr right = substitute(*expression.right(), lookup);
  const Kind kind = expression.kind();
  for (const auto& [constant, other] : {std::pair(left, right), std::pair(right, left)}) {
    if (constant->kind() != Kind::Constant) continue;
    const bool value = constant->value();
    if (kind == Kind::And) return value ? other : Expression::constant(false);
    if (kind == Kind::Or) return value ? Expression::constant(true) : other;
    if (kind == Kind::Xor) {
      if (other->kind() == Kind::Constant) return Expression::constant(value != other->value());
      return value ? Expression::negation(other) : other;
    }
  }
  return Expression::binary(kind, left, right);
}

class Builder {
 public:
  explicit Builder(const View& view) : view_(view) {}

  // What an instance's input pin reads.
  ExpressionPtr pin(const wires::Instance& instance, const std::string& name) {
    const std::string& net = instance.pins.at(name);
    if (net == wires::constantNet(true)) return Expression::constant(true);
    if (net == wires::constantNet(false)) return Expression::constant(false);
    if (view_.isInput(net)) return Expression::variable(net);
    if (view_.isFeedback(net)) return Expression::variable(net + "_fb");
    const Driver& driver = view_.driver(net);
    if (!driver.pin->three_state.empty())
      throw std::runtime_error("net " + net + " of " + view_.block().name +
                               " is a three-state output read inside the block");
    return net_function(net);
  }

  ExpressionPtr net_function(const std::string& net) {
    const auto known = functions_.find(net);
    if (known != functions_.end()) return known->second;
    if (!visiting_.insert(net).second)
      throw std::runtime_error("combinational loop through net " + net + " of " +
                               view_.block().name);
    const Driver& driver = view_.driver(net);
    const ExpressionPtr cell = Expression::parse(driver.pin->function);
    const ExpressionPtr result =
        substitute(*cell, [&](const std::string& name) { return pin(*driver.instance, name); });
    visiting_.erase(net);
    functions_[net] = result;
    return result;
  }

  ExpressionPtr three_state(const std::string& net) {
    const Driver& driver = view_.driver(net);
    if (driver.pin->three_state.empty()) return nullptr;
    return substitute(*Expression::parse(driver.pin->three_state),
                      [&](const std::string& name) { return pin(*driver.instance, name); });
  }

 private:
  const View& view_;
  std::map<std::string, ExpressionPtr> functions_;
  std::set<std::string> visiting_;
};

// ---------------------------------------------------------------------------
// Ternary evaluation of the netlist
// ---------------------------------------------------------------------------

class TernaryNets {
 public:
  TernaryNets(const View& view, const std::map<std::string, Ternary>& values)
      : view_(view), values_(values) {}

  Ternary pin(const wires::Instance& instance, const std::string& name) {
    const std::string& net = instance.pins.at(name);
    if (net == wires::constantNet(true)) return Ternary::One;
    if (net == wires::constantNet(false)) return Ternary::Zero;
    if (view_.isInput(net)) return values_.at(net);
    if (view_.isFeedback(net)) return values_.at(net + "_fb");
    return net_value(net);
  }

  Ternary net_value(const std::string& net) {
    const auto known = nets_.find(net);
    if (known != nets_.end()) return known->second;
    const Driver& driver = view_.driver(net);
    std::map<std::string, Ternary> inputs;
    for (const std::string& name : view_.inputPins(*driver.instance))
      inputs[name] = pin(*driver.instance, name);
    const Ternary value = evaluateTernary(*Expression::parse(driver.pin->function), inputs);
    nets_[net] = value;
    return value;
  }

 private:
  const View& view_;
  const std::map<std::string, Ternary>& values_;
  std::map<std::string, Ternary> nets_;
};

char symbol(Ternary value) {
  return value == Ternary::Zero ? '0' : value == Ternary::One ? '1' : 'X';
}

// Side states under which the output ends where it started, stays enabled, and still follows
// the moving input at X cell by cell, so that reconvergent paths can make it pulse.
std::vector<Candidate> pulseCandidates(const View& view, const BlockModel& model,
                                       const std::string& input, const std::string& output,
                                       const Expression* three_state) {
  const Expression& function = *model.functions.at(output);
  const std::vector<std::map<std::string, bool>> states = sideStates(model.inputs, input);

  std::vector<Candidate> found;
  for (Edge edge : {Edge::Rise, Edge::Fall})
    for (const std::map<std::string, bool>& side : states) {
      std::map<std::string, bool> values = side;
      values[input] = false;
      const bool low = function.evaluate(values);
      const bool released_low = three_state && three_state->evaluate(values);
      values[input] = true;
      const bool high = function.evaluate(values);
      const bool released_high = three_state && three_state->evaluate(values);
      if (low != high || released_low || released_high) continue;

      std::map<std::string, Ternary> ternary;
      for (const auto& [name, value] : side) ternary[name] = value ? Ternary::One : Ternary::Zero;
      ternary[input] = Ternary::Unknown;
      TernaryNets nets(view, ternary);
      if (nets.net_value(output) != Ternary::Unknown) continue;

      Candidate candidate;
      candidate.input = input;
      candidate.output = output;
      candidate.input_edge = edge;
      candidate.output_edge = low ? Edge::Rise : Edge::Fall;
      candidate.side = side;
      candidate.pulse = true;
      found.push_back(candidate);
    }
  return found;
}

}  // namespace

// ---------------------------------------------------------------------------
// Block model
// ---------------------------------------------------------------------------

BlockModel blockModel(const wires::Block& block, const CellFunctions& cells,
                      const std::set<std::string>& feedback) {
  const View view(block, cells, feedback);
  Builder builder(view);
  BlockModel model;
  model.name = block.name;
  model.pins.name = block.name;

  for (const std::string& port : block.ports)
    if (block.directions.at(port) == "input") model.inputs.push_back(port);
  for (const std::string& net : feedback) model.inputs.push_back(net + "_fb");
  for (const std::string& input : model.inputs) model.pins.pins.push_back({input, "input", "", ""});

  for (const std::string& port : block.ports) {
    if (block.directions.at(port) != "output") continue;
    model.outputs.push_back(port);
    model.functions[port] = builder.net_function(port);
    liberty::PinFunction pin{port, "output", model.functions[port]->text(), ""};
    if (const ExpressionPtr released = builder.three_state(port)) {
      model.three_states[port] = released;
      pin.three_state = released->text();
    }
    model.pins.pins.push_back(pin);
  }
  return model;
}

Ternary evaluateTernary(const Expression& expression, const std::map<std::string, Ternary>& values) {
  using Kind = Expression::Kind;
  switch (expression.kind()) {
    case Kind::Constant:
      return expression.value() ? Ternary::One : Ternary::Zero;
    case Kind::Variable: {
      const auto found = values.find(expression.name());
      if (found == values.end())
        throw std::runtime_error("no value for " + expression.name());
      return found->second;
    }
    case Kind::Not: {
      const Ternary operand = evaluateTernary(*expression.left(), values);
      if (operand == Ternary::Unknown) return operand;
      return operand == Ternary::One ? Ternary::Zero : Ternary::One;
    }
    default:
      break;
  }
  const Ternary left  = evaluateTernary(*expression.left(), values);
  const Ternary right = evaluateTernary(*expression.right(), values);
  switch (expression.kind()) {
    case Kind::And:
      if (left == Ternary::Zero || right == Ternary::Zero) return Ternary::Zero;
      return left == Ternary::One && right == Ternary::One ? Ternary::One : Ternary::Unknown;
    case Kind::Or:
      if (left == Ternary::One || right == Ternary::One) return Ternary::One;
      return left == Ternary::Zero && right == Ternary::Zero ? Ternary::Zero : Ternary::Unknown;
    default:
      if (left == Ternary::Unknown || right == Ternary::Unknown) return Ternary::Unknown;
      return left == right ? Ternary::Zero : Ternary::One;
  }
}

// ---------------------------------------------------------------------------
// Candidates
// ---------------------------------------------------------------------------

std::vector<Candidate> blockCandidates(const BlockModel& model, const wires::Block& block,
                                       const CellFunctions& cells,
                                       const std::set<std::string>& feedback,
                                       const std::string& input, const std::string& output,
                                       ArcType type) {
  const ExpressionPtr& function = model.functions.at(output);
  const auto released = model.three_states.find(output);
  const Expression* three_state =
      released == model.three_states.end() ? nullptr : released->second.get();

  const View view(block, cells, feedback);
  std::vector<Candidate> all;
  if (type == ArcType::Combinational) {
    all = enumerateCandidates(*function, model.inputs, input, output, three_state);
    for (Candidate& pulse : pulseCandidates(view, model, input, output, three_state))
      all.push_back(std::move(pulse));
  } else if (three_state && three_state->variables().count(input)) {
    all = enumerateThreeState(*function, *three_state, model.inputs, input, output, type);
  }
  if (all.empty()) return all;

  // Cells that can reach the output, through nets that no feedback pin cuts
  std::set<const wires::Instance*> cone;
  std::vector<std::string> open = {output};
  std::set<std::string> seen;
  while (!open.empty()) {
    const std::string net = open.back();
    open.pop_back();
    if (!seen.insert(net).second || view.isInput(net) || net == wires::constantNet(true) ||
        net == wires::constantNet(false))
      continue;
    if (net != output && view.isFeedback(net)) continue;
    const Driver& driver = view.driver(net);
    cone.insert(driver.instance);
    for (const std::string& pin : view.inputPins(*driver.instance))
      open.push_back(driver.instance->pins.at(pin));
  }

  // Path key: the cells of the cone that see the moving input, with the side pins they see
  std::vector<Candidate> merged;
  std::set<std::string> keys;
  for (const Candidate& candidate : all) {
    std::map<std::string, Ternary> values;
    for (const auto& [name, value] : candidate.side) values[name] = value ? Ternary::One : Ternary::Zero;
    values[input] = Ternary::Unknown;
    TernaryNets nets(view, values);

    std::ostringstream key;
    key << static_cast<int>(candidate.output_edge) << static_cast<int>(candidate.input_edge)
        << (candidate.pulse ? 'P' : 'T');
    for (const wires::Instance& instance : block.instances) {
      if (!cone.count(&instance)) continue;
      std::map<std::string, Ternary> pins;
      bool moving = false;
      for (const std::string& pin : view.inputPins(instance)) {
        pins[pin] = nets.pin(instance, pin);
        moving = moving || pins[pin] == Ternary::Unknown;
      }
      if (!moving) continue;
      key << '|' << instance.name << ':';
      for (const auto& [pin, value] : pins) key << pin << symbol(value);
    }
    if (keys.insert(key.str()).second) merged.push_back(candidate);
  }
  return merged;
}

// ---------------------------------------------------------------------------
// Driver states and neighbours
// ---------------------------------------------------------------------------

std::string driverState(const wires::Block& block, const CellFunctions& cells,
                        const std::set<std::string>& feedback, const Candidate& candidate) {
  const View view(block, cells, feedback);
  std::map<std::string, Ternary> values;
  for (const auto& [name, value] : candidate.side)
    values[name] = value ? Ternary::One : Ternary::Zero;
  values[candidate.input] = candidate.input_edge == Edge::Rise ? Ternary::One : Ternary::Zero;
  TernaryNets nets(view, values);

  const wires::Instance& driver = *view.driver(candidate.output).instance;
  std::ostringstream key;
  key << driver.name << ' ' << spice::edgeName(candidate.output_edge);
  for (const std::string& pin : view.inputPins(driver))
    key << ' ' << pin << '=' << symbol(nets.pin(driver, pin));
  return key.str();
}

std::vector<std::string> pinNeighbours(const BlockModel& model, const wires::Block& block,
                                       const CellFunctions& cells,
                                       const std::set<std::string>& feedback,
                                       const std::string& pin) {
  const View view(block, cells, feedback);

  // Gray-box pin read by an instance's input, if any
  auto boxPin = [&](const std::string& net) -> std::string {
    if (view.isInput(net)) return net;
    if (view.isFeedback(net)) return net + "_fb";
    return "";
  };

  std::vector<const wires::Instance*> readers;
  if (std::count(model.outputs.begin(), model.outputs.end(), pin)) {
    readers.push_back(view.driver(pin).instance);
  } else {
    for (const wires::Instance& instance : block.instances)
      for (const std::string& name : view.inputPins(instance))
        if (boxPin(instance.pins.at(name)) == pin) {
          readers.push_back(&instance);
          break;
        }
  }

  std::set<std::string> found;
  for (const wires::Instance* instance : readers)
    for (const std::string& name : view.inputPins(*instance)) {
      const std::string other = boxPin(instance->pins.at(name));
      if (!other.empty() && other != pin) found.insert(other);
    }
  std::vector<std::string> ordered;
  for (const std::string& input : model.inputs)
    if (found.count(input)) ordered.push_back(input);
  return ordered;
}

}  // namespace degray::arcs

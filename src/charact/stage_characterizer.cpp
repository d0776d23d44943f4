#include "charact/stage_characterizer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <ostream>
#include <sstream>

#include "spice/deck.h"

namespace ubtau::charact {

std::string stageDevices(const stage::OutputStage& stage) {
  const auto& n = stage.nmos;
  const auto& p = stage.pmos;
  return n.name + " pin gate 0 0 " + n.model + " " + n.parameters + "\n" + p.name + " pin gate vdd_stage vdd_stage " +
         p.model + " " + p.parameters;
}

std::vector<double> stageAxis(double vdd, double margin, int points) {
  if (points < 2)
    throw std::invalid_argument("a stage axis needs two points");
  double low = -margin, high = vdd + margin;
  std::vector<double> axis;
  // to the nanovolt, so the ground knot is 0 and not a rounding error
  for (int k = 0; k < points; ++k)
    axis.push_back(std::round((low + (high - low) * k / (points - 1)) * 1e9) / 1e9);
  return axis;
}

double centreError(const stage::VoltageTable& table, const std::vector<double>& centres) {
  size_t rows = table.gateVoltages.size(), columns = table.pinVoltages.size();
  if (rows < 2 || columns < 2 || centres.size() != (rows - 1) * (columns - 1) || table.values.size() != rows * columns)
    throw std::invalid_argument(table.what + ": centre values do not fit the table");
  double largest = 0;
  for (double value : table.values)
    largest = std::max(largest, std::fabs(value));
  if (!(largest > 0))
    throw std::invalid_argument(table.what + ": the table carries no current");

  double worst = 0;
  for (size_t i = 0; i + 1 < rows; ++i)
    for (size_t j = 0; j + 1 < columns; ++j) {
      double gate = (table.gateVoltages[i] + table.gateVoltages[i + 1]) / 2;
      double pin = (table.pinVoltages[j] + table.pinVoltages[j + 1]) / 2;
      double error = std::fabs(table.at(gate, pin) - centres[i * (columns - 1) + j]);
      if (!std::isfinite(error))
        throw std::invalid_argument(table.what + ": a centre value is not a number");
      worst = std::max(worst, error);
    }
  return worst / largest;
}

CapacitanceFit keepCapacitance(stage::VoltageTable table, double vdd, double spread) {
  const double tolerance = 1e-9;
  double low = INFINITY, high = -INFINITY, sum = 0;
  int count = 0;
  for (size_t i = 0; i < table.gateVoltages.size(); ++i)
    for (size_t j = 0; j < table.pinVoltages.size(); ++j) {
      double gate = table.gateVoltages[i], pin = table.pinVoltages[j];
      if (gate < -tolerance || gate > vdd + tolerance || pin < -tolerance || pin > vdd + tolerance)
        continue;
      double value = table.values[i * table.pinVoltages.size() + j];
      low = std::min(low, value);
      high = std::max(high, value);
      sum += value;
      ++count;
    }
  if (count == 0)
    throw std::invalid_argument(table.what + ": no point between the rails");

  CapacitanceFit fit;
  double mean = sum / count;
  fit.spread = (high - low) / std::fabs(mean);
  if (mean > 0 && fit.spread <= spread) {
    table.gateVoltages.clear();
    table.pinVoltages.clear();
    table.values.assign(1, mean);
  }
  fit.table = std::move(table);
  return fit;
}

StageCharacterizer::StageCharacterizer(spice::NgspiceSession& session, const spice::Kit& kit, const spice::Corner& corner,
                                       std::string projectRoot, std::ostream& progress, StageGrid grid)
    : session_(session), kit_(kit), corner_(corner), projectRoot_(std::move(projectRoot)), progress_(progress),
      grid_(grid) {}

std::string StageCharacterizer::number(double value) const {
  char text[64];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

void StageCharacterizer::load(const std::string& deck, const stage::OutputStage& stage,
                              std::map<std::string, std::string> values) {
  values["cell"] = stage.cell;
  values["pin"] = stage.pin;
  values["corner"] = corner_.name;
  values["model_library"] = kit_.modelLibrary;
  values["models"] = corner_.modelSection;
  values["temperature"] = number(corner_.temperature);
  values["vdd"] = number(corner_.vdd);
  values["devices"] = stageDevices(stage);

  spice::DeckTemplate deckTemplate(projectRoot_ + "/decks/" + deck + ".sp");
  deckPath_ = session_.runFolder() + "/" + deck + ".sp";
  deckTemplate.write(deckPath_, values);
  spice::checkSimulatorOutput(send({"source " + deck + ".sp"}, deckPath_), deckPath_);
}

std::string StageCharacterizer::send(const std::vector<std::string>& commands, const std::string& place) {
  try {
    return session_.run(commands);
  } catch (const spice::SimulationError& error) {
    throw spice::SimulationError(place + ": " + error.what());
  }
}

void StageCharacterizer::unload() {
  send({"destroy all", "remcirc"}, deckPath_);
  deckPath_.clear();
}

// pin inside gate, both uniform; the data file gives the sweep, v(gate) and i(vpin)
std::vector<double> StageCharacterizer::sweep(const std::vector<double>& gates, const std::vector<double>& pins,
                                              const std::string& where) {
  auto step = [](const std::vector<double>& axis) { return (axis.back() - axis.front()) / (axis.size() - 1); };
  auto range = [&](const std::vector<double>& axis) {
    return number(axis.front()) + " " + number(axis.back() + step(axis) / 2) + " " + number(step(axis));
  };
  std::string data = "stage_sweep.txt";
  std::remove((session_.runFolder() + "/" + data).c_str());
  auto place = deckPath_ + " at " + where;
  auto output = send({"set numdgt=12", "dc vpin " + range(pins) + " vgate " + range(gates),
                      "wrdata " + data + " v(gate) i(vpin)", "destroy all"},
                     place);
  spice::checkSimulatorOutput(output, place);

  std::ifstream in(session_.runFolder() + "/" + data);
  if (!in)
    throw spice::SimulationError(place + ": no sweep data in " + data);
  std::vector<double> currents;
  std::string line;
  const double tolerance = 1e-9;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    double pin = 0, gate = 0, again = 0, current = 0;
    std::string extra;
    if (!(words >> pin >> gate >> again >> current) || (words >> extra))
      throw spice::SimulationError(place + ": garbled sweep line '" + line + "'");
    size_t k = currents.size(), i = k / pins.size(), j = k % pins.size();
    if (i >= gates.size() || std::fabs(gate - gates[i]) > tolerance || std::fabs(pin - pins[j]) > tolerance ||
        !std::isfinite(current))
      throw spice::SimulationError(place + ": sweep line " + std::to_string(k + 1) + " is not the grid point it should be");
    currents.push_back(current);
  }
  if (currents.size() != gates.size() * pins.size())
    throw spice::SimulationError(place + ": " + std::to_string(currents.size()) + " sweep points instead of " +
                          std::to_string(gates.size() * pins.size()));
  return currents;
}

// One transient for each bias of the held node. drivePin: the pin moves and the
// gate is held, which gives d(charge)/d(pin); otherwise the gate moves and the
// pin is held, which gives the gate-to-pin coupling.
stage::VoltageTable StageCharacterizer::capacitance(const stage::OutputStage& stage, bool drivePin,
                                                    const std::vector<double>& axis) {
  double low = axis.front() - 0.1, high = axis.back() + 0.1, legTime = 1e-9;
  std::string triangle = "pwl(0 {low} {leg} {high} {2*leg} {low})";
  std::string driven = drivePin ? "pin" : "gate";
  std::ostringstream measures;
  std::vector<std::string> required;
  for (size_t k = 0; k < axis.size(); ++k) {
    for (std::string direction : {"up", "down"}) {
      auto name = direction + "_" + std::to_string(k);
      measures << ".meas tran " << name << " find i(vpin) when v(" << driven << ")=" << number(axis[k]) << " "
               << (direction == "up" ? "rise=1" : "fall=1") << "\n";
      required.push_back(name);
    }
  }
  load("stage_capacitance", stage,
       {{"low", number(low)},
        {"high", number(high)},
        {"leg", number(legTime)},
        {"gate_source", drivePin ? "{bias}" : triangle},
        {"pin_source", drivePin ? triangle : "{bias}"},
        {"measures", measures.str()}});

  stage::VoltageTable table;
  table.gateVoltages = table.pinVoltages = axis;
  table.values.assign(axis.size() * axis.size(), 0);
  double rate = (high - low) / legTime;
  for (size_t b = 0; b < axis.size(); ++b) {
    auto where = std::string(drivePin ? "gate" : "pin") + " held at " + number(axis[b]) + " V";
    auto place = deckPath_ + " at " + where;
    auto output = send({"alterparam bias=" + number(axis[b]), "reset", "run"}, place);
    spice::checkSimulatorOutput(output, place);
    auto values = spice::Measurements::parse(output, required, place);
    send({"destroy all"}, place);
    for (size_t k = 0; k < axis.size(); ++k) {
      double up = values["up_" + std::to_string(k)], down = values["down_" + std::to_string(k)];
      size_t gate = drivePin ? b : k, pin = drivePin ? k : b;
      table.values[gate * axis.size() + pin] = drivePin ? (down - up) / (2 * rate) : (up - down) / (2 * rate);
    }
  }
  unload();
  return table;
}

stage::StageModel StageCharacterizer::characterize(const stage::OutputStage& stage) {
  stage::StageModel model;
  model.stage = stage;
  auto name = stage.cell + " " + corner_.name + ": stage of " + stage.pin;

  // current, refined until bilinear holds at every cell's centre
  load("stage_current", stage, {});
  int points = grid_.firstPoints;
  for (int round = 0;; ++round) {
    model.current = {};
    model.current.what = stage.pin + " current";
    model.current.gateVoltages = model.current.pinVoltages = stageAxis(corner_.vdd, grid_.margin, points);
    model.current.values = sweep(model.current.gateVoltages, model.current.pinVoltages,
                                 std::to_string(points) + " points a side");
    std::vector<double> centres;
    const auto& axis = model.current.pinVoltages;
    for (size_t k = 0; k + 1 < axis.size(); ++k)
      centres.push_back((axis[k] + axis[k + 1]) / 2);
    model.gridError = centreError(model.current, sweep(centres, centres, "the centres of the grid"));
    progress_ << name << ": " << points << " x " << points << " current grid, centre error "
              << 100 * model.gridError << "% of the largest current\n";
    if (model.gridError <= grid_.gridLimit)
      break;
    if (round == grid_.refinements)
      throw spice::SimulationError(name + ": the current grid misses its centres by " + number(100 * model.gridError) +
                            "% of the largest current after " + std::to_string(round) + " refinements");
    points = 2 * points - 1;
  }
  unload();

  // capacitances on the first grid
  auto axis = stageAxis(corner_.vdd, grid_.margin, grid_.firstPoints);
  auto total = capacitance(stage, true, axis);
  auto gateDrain = capacitance(stage, false, axis);
  auto drain = gateDrain;
  for (size_t k = 0; k < drain.values.size(); ++k) {
    // the pin to ground part may go below zero where the coupling exceeds the
    // total (transistor capacitances are not reciprocal); the total may not
    drain.values[k] = total.values[k] - gateDrain.values[k];
    if (!(gateDrain.values[k] > 0) || !(total.values[k] > 0))
      throw spice::SimulationError(name + ": a capacitance that is not positive at point " + std::to_string(k) +
                            " (pin total " + number(total.values[k]) + " F, gate to pin " +
                            number(gateDrain.values[k]) + " F)");
  }
  drain.what = stage.pin + " pin capacitance";
  gateDrain.what = stage.pin + " gate to pin capacitance";
  auto drainFit = keepCapacitance(drain, corner_.vdd, grid_.constantSpread);
  auto gateDrainFit = keepCapacitance(gateDrain, corner_.vdd, grid_.constantSpread);
  model.drainCapacitance = drainFit.table;
  model.gateDrainCapacitance = gateDrainFit.table;
  progress_ << name << ": pin to ground varies " << 100 * drainFit.spread << "%, gate to pin "
            << 100 * gateDrainFit.spread << "% between the rails\n";
  return model;
}

}  // namespace ubtau::charact

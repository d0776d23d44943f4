#include "charact/input_pin.h"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <sstream>

#include "spice/ngspice.h"

namespace ubtau::charact {

namespace {

template <typename Value>
double mean(const std::vector<Value>& points, double Value::*field) {
  double sum = 0;
  for (const auto& point : points)
    sum += point.*field;
  return sum / static_cast<double>(points.size());
}

}  // namespace

// A clear or preset pin rests at its inactive level, every other input low
bool InputPin::restsHigh(const std::string& pinName) const {
  for (const auto& pin : cell_.model().asyncPins())
    if (pin.name == pinName)
      return !pin.activeLevel;
  return false;
}

void InputPin::load(Worker& worker, const std::string& pinName) const {
  auto values = cell_.deckValues();
  values["pin"] = pinName;
  std::ostringstream others;
  for (const auto& other : cell_.model().inputs()) {
    if (other == pinName)
      continue;
    others << "v" << other << " " << other << " 0 " << (restsHigh(other) ? "{vdd}" : "0") << "\n";
  }
  values["held"] = others.str();
  values["instances"] = cell_.instances();
  worker.load("input_pin", values, {{"out", cell_.outputNames()}});
}

InputPin::Point InputPin::measure(Worker& worker, const std::string& pinName, double slew) const {
  const auto& model = cell_.model();
  double vdd = cell_.corner().vdd;
  double outputLoad = cell_.smallestLoad();
  bool restHigh = restsHigh(pinName);
  double rampTime = cell_.ramp(slew), settleTime = cell_.settle(rampTime, outputLoad);
  std::map<std::string, double> parameters{{"ramp", rampTime},
                                           {"tmax", std::min(cell_.maxStep(rampTime), settleTime / 16)},
                                           {"settle", settleTime},
                                           {"load", outputLoad},
                                           {"rest", restHigh ? vdd : 0},
                                           {"active", restHigh ? 0 : vdd}};
  std::vector<std::string> required{"qpin_a", "qpin_b", "q_a", "q_b", "leak"};
  for (const auto& output : model.outputs())
    for (const auto& name : {"start_" + output.name, "end_" + output.name + "_a", "end_" + output.name + "_b"})
      required.push_back(name);
  auto where = pinName + " pulse, slew " + cell_.number(slew) + " s";
  auto measured = worker.simulate(parameters, required, {}, where);

  for (const auto& output : model.outputs()) {
    double start = measured["start_" + output.name];
    for (const auto* edge : {"_a", "_b"})
      if (std::fabs(measured["end_" + output.name + edge] - start) > 0.1 * vdd)
        throw spice::SimulationError(worker.deckPath() + " at " + where + ": " + output.name + " switched");
  }
  double window = rampTime + settleTime;
  double capA = std::fabs(measured["qpin_a"]) / vdd, capB = std::fabs(measured["qpin_b"]) / vdd;
  double energyA = -vdd * (measured["q_a"] - measured["leak"] * window);
  double energyB = -vdd * (measured["q_b"] - measured["leak"] * window);
  // edge a leaves the resting level
  Point point;
  point.riseCapacitance = restHigh ? capB : capA;
  point.fallCapacitance = restHigh ? capA : capB;
  point.risePower = restHigh ? energyB : energyA;
  point.fallPower = restHigh ? energyA : energyB;
  return point;
}

void InputPin::addJobs(std::vector<Job>& jobs, std::ostream& progress) {
  const auto& inputs = cell_.model().inputs();
  slews_ = cell_.axis("input_power_template", "index_1");
  points_.assign(inputs.size(), std::vector<Point>(slews_.size()));
  for (size_t p = 0; p < inputs.size(); ++p)
    for (size_t i = 0; i < slews_.size(); ++i) {
      Job job;
      job.kind = "input pin";
      job.run = [this, p, i](Worker& worker) {
        const auto& pin = cell_.model().inputs()[p];
        load(worker, pin);
        points_[p][i] = measure(worker, pin, slews_[i] * cell_.header().units.time);
      };
      if (i + 1 == slews_.size())
        job.done = [this, p, &progress] {
          progress << cell_.cellName() << " " << cell_.options().corner << ": input pin "
                   << cell_.model().inputs()[p] << " done\n";
        };
      jobs.push_back(std::move(job));
    }
}

void InputPin::write(liberty::Group& cell) const {
  const auto& units = cell_.header().units;
  for (size_t p = 0; p < points_.size(); ++p) {
    const auto& points = points_[p];
    double rise = mean(points, &Point::riseCapacitance), fall = mean(points, &Point::fallCapacitance);
    auto* pinGroup = cell.child("pin", cell_.model().inputs()[p]);
    pinGroup->setSimple("capacitance", liberty::formatNumber((rise + fall) / 2 / units.capacitance));
    pinGroup->setSimple("rise_capacitance", liberty::formatNumber(rise / units.capacitance));
    pinGroup->setSimple("fall_capacitance", liberty::formatNumber(fall / units.capacitance));
    pinGroup->setSimple("max_transition", liberty::formatNumber(cell_.axis("delay_template", "index_1").back()));

    if (auto* group = pinGroup->child("internal_power")) {
      double energyUnit = units.capacitance * units.voltage * units.voltage;
      std::vector<double> risePower, fallPower;
      for (const auto& point : points) {
        risePower.push_back(point.risePower);
        fallPower.push_back(point.fallPower);
      }
      cell_.addTable(*group, "rise_power", "input_power_template", slews_, {}, risePower, energyUnit);
      cell_.addTable(*group, "fall_power", "input_power_template", slews_, {}, fallPower, energyUnit);
    }
  }
}

}  // namespace ubtau::charact

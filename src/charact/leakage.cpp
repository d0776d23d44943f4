#include "charact/leakage.h"

#include <algorithm>
#include <optional>
#include <ostream>
#include <sstream>

#include "charact/logic.h"
#include "charact/search.h"
#include "spice/ngspice.h"

namespace ubtau::charact {

namespace {

constexpr double pico = 1e-12;
constexpr double nano = 1e-9;

}  // namespace

void Leakage::readStates() {
  const auto& model = cell_.model();
  auto inputs = model.inputs();
  for (const auto& group : cell_.cellTemplate().groups) {
    if (group.type != "leakage_power")
      continue;
    const auto* leakage = &group;
    LogicFunction when(unquote(leakage->require("when")));
    std::vector<std::string> variables(when.variables().begin(), when.variables().end());
    std::vector<std::map<std::string, bool>> matches;
    for (size_t code = 0; code < (size_t(1) << variables.size()); ++code) {
      std::map<std::string, bool> assignment;
      for (size_t i = 0; i < variables.size(); ++i)
        assignment[variables[i]] = (code >> i) & 1;
      if (when.evaluate(assignment))
        matches.push_back(assignment);
    }
    if (matches.size() != 1)
      throw liberty::LibertyError(leakage->file, leakage->line, "leakage when \"" + when.text() +
                                                                    "\" must name exactly one state");
    State state;
    std::optional<bool> stored;
    for (const auto& [name, value] : matches.front()) {
      if (std::find(inputs.begin(), inputs.end(), name) != inputs.end()) {
        state.inputs[name] = value;
        continue;
      }
      bool found = false;
      for (const auto& output : model.outputs())
        if (output.name == name) {
          found = true;
          bool implied = value != output.inverted;
          if (stored && *stored != implied)
            throw liberty::LibertyError(leakage->file, leakage->line, "leakage when \"" + when.text() +
                                                                          "\" is not a state of the cell");
          stored = implied;
        }
      if (!found)
        throw liberty::LibertyError(leakage->file, leakage->line, "unknown pin " + name + " in leakage when");
    }
    for (const auto& input : inputs)
      if (!state.inputs.count(input))
        throw liberty::LibertyError(leakage->file, leakage->line, "leakage when leaves " + input + " open");
    if (!stored)
      throw liberty::LibertyError(leakage->file, leakage->line, "leakage when does not give the stored state");
    state.stored = *stored;
    for (const auto& pin : model.asyncPins())
      if (state.inputs[pin.name] == pin.activeLevel && state.stored != pin.forcedState)
        throw liberty::LibertyError(leakage->file, leakage->line,
                                    "leakage when \"" + when.text() + "\" contradicts " + pin.name);
    states_.push_back(state);
  }
}

void Leakage::measure(Worker& worker) {
  // a state's current settles to within 0.1% of its operating point in 20 us
  const double window = 20e-6, quiet = 1e-6, edge = 50 * pico, vdd = cell_.corner().vdd;
  const auto& model = cell_.model();

  // piecewise-linear sources through the windows
  std::map<std::string, std::vector<std::pair<double, bool>>> levels;
  auto set = [&](const std::string& pin, double time, bool value) { levels[pin].push_back({time, value}); };
  for (size_t k = 0; k < states_.size(); ++k) {
    double begin = k * window;
    auto capture = model.assignmentsFor(states_[k].stored).front();
    for (const auto& pin : model.asyncPins())
      set(pin.name, begin, !pin.activeLevel);
    set(model.clock(), begin, false);
    for (size_t i = 0; i < model.dataPins().size(); ++i)
      set(model.dataPins()[i], begin, capture[i]);
    set(model.clock(), begin + 0.3 * nano, true);
    for (const auto& [pin, value] : states_[k].inputs)
      set(pin, begin + 0.8 * nano, value);
  }
  std::ostringstream sources;
  for (const auto& [pin, changes] : levels) {
    sources << "v" << pin << " " << pin << " 0 pwl(0 " << (changes.front().second ? cell_.number(vdd) : "0");
    bool current = changes.front().second;
    for (const auto& [time, value] : changes) {
      if (value == current)
        continue;
      sources << " " << cell_.number(time + 1 * pico) << " " << (current ? cell_.number(vdd) : "0") << " "
              << cell_.number(time + 1 * pico + edge) << " " << (value ? cell_.number(vdd) : "0");
      current = value;
    }
    sources << ")\n";
  }
  std::vector<std::string> names;
  for (size_t k = 0; k < states_.size(); ++k) {
    names.push_back("s" + std::to_string(k));
    sources << ".param s" << k << "_end=" << cell_.number((k + 1) * window) << "\n";
  }

  auto values = cell_.deckValues();
  values["window"] = cell_.number(window);
  values["quiet"] = cell_.number(quiet);
  values["stop"] = cell_.number(states_.size() * window + 10 * pico);
  values["sources"] = sources.str();
  values["instances"] = cell_.instances();
  worker.load("leakage", values, {{"state", names}, {"out", cell_.outputNames()}});

  std::vector<std::string> required;
  for (const auto& name : names) {
    required.push_back("leak_" + name);
    for (const auto& output : model.outputs())
      required.push_back("q_" + name + "_" + output.name);
  }
  auto measured = worker.simulate({{"load", cell_.smallestLoad()}}, required, {}, "every leakage state");

  powers_.clear();
  for (size_t k = 0; k < states_.size(); ++k) {
    for (const auto& output : model.outputs())
      if (!atRail(measured["q_" + names[k] + "_" + output.name], states_[k].stored != output.inverted, vdd))
        throw spice::SimulationError(worker.deckPath() + ": state " + names[k] + " did not hold " + output.name);
    double power = -vdd * measured["leak_" + names[k]];
    if (!(power > 0))
      throw spice::SimulationError(worker.deckPath() + ": state " + names[k] + " leaks " + cell_.number(power) +
                                   " W");
    powers_.push_back(power);
  }
}

void Leakage::addJobs(std::vector<Job>& jobs, std::ostream& progress) {
  readStates();
  if (states_.empty())
    return;
  Job job;
  job.kind = "leakage";
  job.run = [this](Worker& worker) { measure(worker); };
  job.done = [this, &progress] {
    progress << cell_.cellName() << " " << cell_.options().corner << ": leakage of " << states_.size()
             << " states done\n";
  };
  jobs.push_back(std::move(job));
}

void Leakage::write(liberty::Group& cell) const {
  if (states_.empty())
    return;
  double unit = cell_.header().units.leakagePower;
  size_t k = 0;
  for (auto& group : cell.groups)
    if (group.type == "leakage_power")
      group.setSimple("value", liberty::formatNumber(powers_.at(k++) / unit));
  double sum = 0;
  for (double power : powers_)
    sum += power;
  cell.setSimple("cell_leakage_power", liberty::formatNumber(sum / static_cast<double>(powers_.size()) / unit));
}

}  // namespace ubtau::charact

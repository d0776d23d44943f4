#include "invariants/truth_bench.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

#include "cases/cases.h"
#include "spice/kit.h"
#include "spice/ngspice.h"

namespace ubtau::invariants {

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), ::tolower);
  return text;
}

}  // namespace

std::vector<Input> standardInputs() {
  return {{"step", 1e-18}, {"ramp10", 10e-12}, {"ramp50", 50e-12}, {"ramp200", 200e-12}, {"ramp1000", 1000e-12}};
}

TruthBench::TruthBench(std::string runFolder, BenchOptions options)
    : runFolder_(std::move(runFolder)), options_(std::move(options)) {}

double TruthBench::pathTimeConstantSum(const rctree::RcTree& tree) {
  std::vector<double> pathResistance(tree.size(), 0.0);
  double sum = 0;
  for (int i = 1; i < tree.size(); ++i) {
    pathResistance[i] = pathResistance[tree.parent[i]] + tree.resistance[i];
    sum += pathResistance[i] * tree.capacitance[i];
  }
  return sum;
}

std::string TruthBench::deck(const rctree::RcTree& tree, const std::string& truthDeck, const Input& input,
                             double timeStep, double stopTime) const {
  std::vector<std::string> ports;
  try {
    ports = spice::subcircuitPorts(truthDeck, tree.net);
  } catch (const std::runtime_error& error) {
    throw spice::SimulationError(std::string("truth deck ") + error.what());
  }
  if (lower(ports[0]) != lower(cases::spiceNode(tree.name[0])))
    throw spice::SimulationError("truth deck " + truthDeck + " starts with port " + ports[0] + ", not the driver " +
                                   tree.name[0]);
  std::map<std::string, std::string> portNode;
  for (size_t p = 1; p < ports.size(); ++p)
    portNode[lower(ports[p])] = "t_" + lower(ports[p]);

  std::ostringstream out;
  out << "* truth run of " << tree.net << ", input " << input.name << "\n";
  out << ".include " << truthDeck << "\n";
  out << ".options " << options_.options << "\n";
  out << "vin in 0 pwl(0 0 " << number(input.rise) << " 1)\n";
  out << "xnet in";
  for (size_t p = 1; p < ports.size(); ++p)
    out << " t_" << lower(ports[p]);
  out << " " << tree.net << "\n";
  out << ".tran " << number(timeStep) << " " << number(stopTime) << " 0 " << number(timeStep) << "\n";

  // every node below the driver
  out << ".control\nset num_threads=1\nrun\n";
  for (int i = 1; i < tree.size(); ++i) {
    std::string node = lower(cases::spiceNode(tree.name[i]));
    auto port = portNode.find(node);
    std::string probe = "v(" + (port == portNode.end() ? "xnet." + node : port->second) + ")";
    std::string index = std::to_string(i);
    out << "meas tran t50_" << index << " trig v(in) val=0.5 rise=1 targ " << probe << " val=0.5 rise=1\n";
    out << "meas tran slew_" << index << " trig " << probe << " val=0.1 rise=1 targ " << probe << " val=0.9 rise=1\n";
    out << "let gap_" << index << " = v(in) - " << probe << "\n";
    out << "meas tran area_" << index << " integ gap_" << index << " from=0 to=" << number(stopTime) << "\n";
  }
  out << "quit\n.endc\n.end\n";
  return out.str();
}

TruthResult TruthBench::run(const rctree::RcTree& tree, const std::string& truthDeck,
                            const std::vector<Input>& inputs) const {
  if (tree.size() < 2)
    throw spice::SimulationError("net " + tree.net + " has no node below the driver");
  spice::makeFolders(runFolder_);

  TruthResult result;
  result.inputs = inputs;
  double pathSum = pathTimeConstantSum(tree);
  double none = std::numeric_limits<double>::quiet_NaN();
  for (const auto& input : inputs) {
    // stop well after the slowest pole
    double stop = input.rise + 15.0 * pathSum;
    double step = std::min(options_.stepCeiling,
                           std::max(options_.stepFraction * pathSum, options_.rampFraction * input.rise));
    result.stopTime.push_back(stop);
    result.timeStep.push_back(step);

    std::string deckPath = runFolder_ + "/" + input.name + ".sp";
    std::string outputPath = runFolder_ + "/" + input.name + ".out";
    {
      std::ofstream file(deckPath);
      file << deck(tree, truthDeck, input, step, stop);
      if (!file)
        throw spice::SimulationError("cannot write " + deckPath);
    }
    spice::runProgram({options_.program, "-b", deckPath}, outputPath, {{"OMP_NUM_THREADS", "1"}});

    std::vector<std::string> required;
    for (int i = 1; i < tree.size(); ++i)
      for (const char* kind : {"t50_", "slew_", "area_"})
        required.push_back(kind + std::to_string(i));
    auto values = spice::Measurements::parseFile(outputPath, required, tree.net + " " + input.name + " truth run");

    result.t50.emplace_back(tree.size(), none);
    result.slew.emplace_back(tree.size(), none);
    result.area.emplace_back(tree.size(), none);
    for (int i = 1; i < tree.size(); ++i) {
      std::string index = std::to_string(i);
      result.t50.back()[i] = values["t50_" + index];
      result.slew.back()[i] = values["slew_" + index];
      result.area.back()[i] = values["area_" + index];
    }
  }
  return result;
}

}  // namespace ubtau::invariants

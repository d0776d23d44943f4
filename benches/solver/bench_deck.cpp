#include "solver/bench_deck.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <thread>

#include "spice/kit.h"
#include "spice/ngspice.h"
#include "spef/spef_reader.h"

namespace ubtau::bench {

namespace {

using spice::SimulationError;

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::vector<std::string> measureNames(const std::string& kind, size_t count) {
  std::vector<std::string> names;
  for (size_t k = 1; k <= count; ++k)
    names.push_back(kind + "_" + std::to_string(k));
  return names;
}

double strictNumber(const std::string& text) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value))
    throw std::invalid_argument("'" + text + "' is not a finite number");
  return value;
}

std::vector<std::string> splitFields(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream parts(line);
  while (std::getline(parts, field, ','))
    fields.push_back(field);
  if (!line.empty() && line.back() == ',')
    fields.push_back("");
  return fields;
}

}  // namespace

BenchCase loadCase(const std::string& casesFolder, const cases::ManifestRow& row) {
  BenchCase benchCase;
  benchCase.name = row.name;
  std::string deckPath = casesFolder + "/" + row.deck;
  benchCase.subcircuit = readText(deckPath);
  auto ports = spice::subcircuitPorts(deckPath, row.name);
  benchCase.ports = ports;

  auto tree = spef::readNet(casesFolder + "/" + row.spef);
  if (tree.size() < 2)
    throw SimulationError(row.spef + " has no node below the driver");
  if (lowerCase(ports[0]) != lowerCase(cases::spiceNode(tree.name[0])))
    throw SimulationError(deckPath + " starts with port " + ports[0] + ", not the driver " + tree.name[0]);
  std::set<std::string> sinkPorts;
  for (size_t p = 1; p < ports.size(); ++p)
    sinkPorts.insert(lowerCase(ports[p]));
  for (int i = 1; i < tree.size(); ++i) {
    std::string node = lowerCase(cases::spiceNode(tree.name[i]));
    benchCase.nodes.push_back(sinkPorts.count(node) ? "t_" + node : "xnet." + node);
  }
  benchCase.pathTimeConstantSum = invariants::TruthBench::pathTimeConstantSum(tree);
  return benchCase;
}

std::vector<BenchCase> loadCases(const std::string& casesFolder) {
  std::vector<BenchCase> loaded;
  for (const auto& row : cases::readManifest(casesFolder + "/manifest.csv"))
    if (row.set == "cases")
      loaded.push_back(loadCase(casesFolder, row));
  if (loaded.empty())
    throw SimulationError(casesFolder + "/manifest.csv has no row of the cases set");
  return loaded;
}

double stopTime(const BenchCase& benchCase, const invariants::Input& input) {
  return input.rise + 15.0 * benchCase.pathTimeConstantSum;
}

std::string solverDeck(const BenchCase& benchCase, const invariants::Input& input) {
  std::ostringstream out;
  out << "* solver deck of " << benchCase.name << " under " << input.name << "\n";
  out << benchCase.subcircuit;
  if (!benchCase.subcircuit.empty() && benchCase.subcircuit.back() != '\n')
    out << "\n";
  out << "vin in 0 pwl(0 0 " << number(input.rise) << " 1)\n";
  out << "xnet in";
  for (size_t p = 1; p < benchCase.ports.size(); ++p)
    out << " t_" << lowerCase(benchCase.ports[p]);
  out << " " << benchCase.name << "\n";
  out << ".tran 0.1p " << number(stopTime(benchCase, input)) << "\n";
  out << ".end\n";
  return out.str();
}

std::string referenceDeck(const BenchCase& benchCase, const std::string& title, const std::string& options,
                          const std::string& analysis) {
  std::ostringstream out;
  out << "* " << title << "\n";
  out << ".include deck.sp\n";
  if (!options.empty())
    out << ".options " << options << "\n";
  out << ".control\n" << analysis << "\n";
  for (size_t k = 0; k < benchCase.nodes.size(); ++k) {
    std::string probe = "v(" + benchCase.nodes[k] + ")";
    std::string index = std::to_string(k + 1);
    out << "meas tran delay_" << index << " trig v(in) val=0.5 rise=1 targ " << probe << " val=0.5 rise=1\n";
    out << "meas tran slew2080_" << index << " trig " << probe << " val=0.2 rise=1 targ " << probe
        << " val=0.8 rise=1\n";
    out << "meas tran slew1090_" << index << " trig " << probe << " val=0.1 rise=1 targ " << probe
        << " val=0.9 rise=1\n";
  }
  out << "quit\n.endc\n.end\n";
  return out.str();
}

std::string lowerCase(std::string text) {
  for (auto& c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string readText(const std::string& path) {
  std::ifstream file(path);
  if (!file)
    throw SimulationError("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

std::vector<std::string> runJobs(size_t count, int workers, const std::function<void(size_t)>& job) {
  std::vector<std::string> errors(count);
  std::atomic<size_t> next{0};
  std::atomic<bool> failed{false};
  auto work = [&] {
    while (!failed) {
      size_t index = next++;
      if (index >= count)
        return;
      try {
        job(index);
      } catch (const std::exception& error) {
        errors[index] = error.what();
        failed = true;
      }
    }
  };
  std::vector<std::thread> threads;
  for (int w = 0; w < workers; ++w)
    threads.emplace_back(work);
  for (auto& thread : threads)
    thread.join();
  return errors;
}

void writeFile(const std::string& path, const std::string& text) {
  std::ofstream file(path);
  file << text;
  file.close();
  if (!file)
    throw SimulationError("cannot write " + path);
}

void runNgspice(const std::string& folder, const std::string& deck, const std::string& log) {
  // ngspice looks for a relative .include in its working folder before the
  // including deck's folder, so it runs inside the job folder to avoid
  // picking up a stray deck.sp from wherever the bench was started
  spice::runProgram({"env", "-C", folder, "ngspice", "-b", deck}, folder + "/" + log, {{"OMP_NUM_THREADS", "1"}});
}

std::vector<NodeTiming> readReference(const std::string& logPath, const std::vector<std::string>& nodes,
                                      const std::string& where) {
  std::vector<std::string> required;
  for (const char* kind : {"delay", "slew2080", "slew1090"}) {
    auto names = measureNames(kind, nodes.size());
    required.insert(required.end(), names.begin(), names.end());
  }
  auto values = spice::Measurements::parseFile(logPath, required, where);

  std::vector<NodeTiming> timings(nodes.size());
  for (size_t k = 0; k < nodes.size(); ++k) {
    std::string index = std::to_string(k + 1);
    timings[k] = {values["delay_" + index], values["slew2080_" + index], values["slew1090_" + index]};
    for (double value : {timings[k].delay, timings[k].slew2080, timings[k].slew1090})
      if (!std::isfinite(value))
        throw SimulationError(where + ": measure of " + nodes[k] + " is not a finite number");
  }
  return timings;
}

std::vector<NodeTiming> parseSolverResults(std::istream& in, const std::vector<std::string>& nodes,
                                           const std::string& where) {
  std::map<std::string, size_t> index;
  for (size_t k = 0; k < nodes.size(); ++k)
    index[nodes[k]] = k;
  std::vector<NodeTiming> timings(nodes.size());
  std::vector<bool> seen(nodes.size(), false);

  std::string line;
  int lineNumber = 0;
  while (std::getline(in, line)) {
    ++lineNumber;
    std::string at = where + " line " + std::to_string(lineNumber);
    if (lineNumber == 1) {
      if (line != solverHeader)
        throw SimulationError(at + ": header is not '" + std::string(solverHeader) + "'");
      continue;
    }

    auto fields = splitFields(line);
    if (fields.size() != 4)
      throw SimulationError(at + ": " + std::to_string(fields.size()) + " fields, not 4");
    auto found = index.find(fields[0]);
    if (found == index.end())
      throw SimulationError(at + ": unknown node '" + fields[0] + "'");
    if (seen[found->second])
      throw SimulationError(at + ": node " + fields[0] + " repeated");
    seen[found->second] = true;
    try {
      auto& timing = timings[found->second];
      timing.delay = strictNumber(fields[1]) * 1e-12;
      timing.slew2080 = strictNumber(fields[2]) * 1e-12;
      timing.slew1090 = strictNumber(fields[3]) * 1e-12;
    } catch (const std::invalid_argument& error) {
      throw SimulationError(at + ": " + error.what());
    }
  }

  if (lineNumber == 0)
    throw SimulationError(where + ": empty, no header");
  for (size_t k = 0; k < nodes.size(); ++k)
    if (!seen[k])
      throw SimulationError(where + ": node " + nodes[k] + " missing");
  return timings;
}

std::vector<NodeTiming> readSolverResults(const std::string& path, const std::vector<std::string>& nodes,
                                          const std::string& where) {
  std::ifstream file(path);
  if (!file)
    throw SimulationError(where + ": cannot read " + path);
  return parseSolverResults(file, nodes, where + " " + path);
}

}  // namespace ubtau::bench

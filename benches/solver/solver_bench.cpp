// ubtau simulate against tight ngspice runs of the same decks
#include <boost/program_options.hpp>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <unistd.h>

#include "spice/ngspice.h"
#include "solver/bench_deck.h"
#include "solver/comparison.h"

namespace options = boost::program_options;
using namespace ubtau;

namespace {

struct Job {
  const bench::BenchCase* benchCase = nullptr;
  invariants::Input input;
  std::string folder;
};

struct Outcome {
  std::vector<bench::PointResult> points;
  std::string error;
};

// The refusal that ubtau printed last, for the failure message
std::string lastLine(const std::string& path) {
  std::ifstream file(path);
  std::string line, last;
  while (std::getline(file, line))
    if (!line.empty())
      last = line;
  return last.empty() ? "" : ": " + last;
}

std::vector<bench::PointResult> runJob(const Job& job, const std::string& ubtau) {
  const auto& benchCase = *job.benchCase;
  spice::makeFolders(job.folder);
  bench::writeFile(job.folder + "/deck.sp", bench::solverDeck(benchCase, job.input));
  bench::writeFile(job.folder + "/reference.sp",
            bench::referenceDeck(benchCase, "tight reference of " + benchCase.name + " under " + job.input.name,
                                 bench::referenceOptions, "run"));

  // a stale result must never be read as this run's
  std::string csvPath = job.folder + "/ubtau.csv";
  std::remove(csvPath.c_str());

  bench::runNgspice(job.folder, "reference.sp", "reference.log");
  auto reference = bench::readReference(job.folder + "/reference.log", benchCase.nodes, "ngspice reference");

  std::string logPath = job.folder + "/ubtau.log";
  try {
    spice::runProgram({ubtau, "simulate", job.folder + "/deck.sp", "--output", csvPath}, logPath);
  } catch (const spice::SimulationError& error) {
    throw spice::SimulationError(std::string(error.what()) + lastLine(logPath));
  }
  auto solver = bench::readSolverResults(csvPath, benchCase.nodes, "ubtau simulate");

  std::vector<bench::PointResult> points;
  for (size_t k = 0; k < benchCase.nodes.size(); ++k)
    points.push_back(bench::comparePoint(benchCase.name, job.input.name, benchCase.nodes[k], solver[k], reference[k]));
  return points;
}

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4f", seconds * 1e12);
  return text;
}

std::string ratio(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", value);
  return text;
}

std::string describe(const std::string& figure, const bench::PointResult& point, double solver, double reference,
                     double pointRatio) {
  return figure + " " + point.caseName + " " + point.node + " ubtau " + picoseconds(solver) + " ps, ngspice " +
         picoseconds(reference) + " ps, ratio " + ratio(pointRatio);
}

std::string worstLine(const std::string& input, const bench::WorstPick& worst) {
  const auto& delay = *worst.delay();
  const auto& slew = *worst.slew();
  std::string line = "worst on " + input + ": " +
                     describe("delay", delay, delay.solver.delay, delay.reference.delay, delay.delayRatio) + " | ";
  if (slew.wideSlewWorse())
    line += describe("slew 10-90", slew, slew.solver.slew1090, slew.reference.slew1090, slew.slew1090Ratio);
  else
    line += describe("slew 20-80", slew, slew.solver.slew2080, slew.reference.slew2080, slew.slew2080Ratio);
  return line;
}

void writeRows(const std::string& path, const std::vector<Outcome>& outcomes) {
  std::ofstream file(path);
  file << "case,input,node,ubtau_delay_ps,ngspice_delay_ps,delay_ratio,ubtau_slew_20_80_ps,ngspice_slew_20_80_ps,"
          "slew_20_80_ratio,ubtau_slew_10_90_ps,ngspice_slew_10_90_ps,slew_10_90_ratio\n";
  for (const auto& outcome : outcomes)
    for (const auto& point : outcome.points) {
      char text[256];
      std::snprintf(text, sizeof text, "%.6f,%.6f,%.6g,%.6f,%.6f,%.6g,%.6f,%.6f,%.6g", point.solver.delay * 1e12,
                    point.reference.delay * 1e12, point.delayRatio, point.solver.slew2080 * 1e12,
                    point.reference.slew2080 * 1e12, point.slew2080Ratio, point.solver.slew1090 * 1e12,
                    point.reference.slew1090 * 1e12, point.slew1090Ratio);
      file << point.caseName << "," << point.input << "," << point.node << "," << text << "\n";
    }
  file.close();
  if (!file)
    throw spice::SimulationError("cannot write " + path);
}

int runBench(int argc, char** argv) {
  auto started = std::chrono::steady_clock::now();

  std::string casesFolder, ubtau, runFolder;
  int workers = 2;
  options::options_description description("solver_bench");
  description.add_options()
      ("help", "this text")
      ("cases", options::value(&casesFolder)->default_value("tests/cases"), "folder of manifest.csv and the cases")
      ("ubtau", options::value(&ubtau)->required(), "ubtau binary")
      ("workers", options::value(&workers)->default_value(2), "ngspice and ubtau runs at a time")
      ("run-folder", options::value(&runFolder), "where every run is written (default $SIGNOFF_DIR, else build/solver-bench)");
  options::variables_map values;
  options::store(options::parse_command_line(argc, argv, description), values);
  if (values.count("help")) {
    std::cout << description;
    return 0;
  }
  options::notify(values);
  if (workers < 1)
    throw std::invalid_argument("--workers must be at least 1");
  if (runFolder.empty()) {
    const char* signoff = std::getenv("SIGNOFF_DIR");
    runFolder = signoff && *signoff ? signoff : "build/solver-bench";
  }
  if (access(ubtau.c_str(), X_OK) != 0)
    throw std::invalid_argument("ubtau binary " + ubtau + " is missing or not executable");

  // jobs
  auto benchCases = bench::loadCases(casesFolder);
  auto inputs = invariants::standardInputs();
  std::vector<Job> jobs;
  for (const auto& benchCase : benchCases)
    for (const auto& input : inputs)
      jobs.push_back({&benchCase, input, runFolder + "/" + benchCase.name + "/" + input.name});

  // workers
  std::vector<Outcome> outcomes(jobs.size());
  auto errors = bench::runJobs(jobs.size(), workers, [&](size_t index) {
    outcomes[index].points = runJob(jobs[index], ubtau);
  });
  bool failed = false;
  for (size_t index = 0; index < jobs.size(); ++index)
    if (!errors[index].empty()) {
      outcomes[index].error = errors[index];
      failed = true;
    }

  if (failed) {
    for (size_t index = 0; index < jobs.size(); ++index)
      if (!outcomes[index].error.empty())
        std::cerr << "solver_bench: " << jobs[index].benchCase->name << " " << jobs[index].input.name << ": "
                  << outcomes[index].error << "\n";
    std::cerr << "solver_bench: stopped after a failed job, no figures\n";
    return 1;
  }

  // worst points
  std::map<std::string, bench::WorstPick> worstByInput;
  double worstDelay = 0, worstSlew = 0;
  size_t points = 0;
  for (const auto& outcome : outcomes)
    for (const auto& point : outcome.points) {
      worstByInput[point.input].add(point);
      worstDelay = std::max(worstDelay, point.delayRatio);
      worstSlew = std::max(worstSlew, point.slewRatio());
      ++points;
    }
  writeRows(runFolder + "/solver_rows.csv", outcomes);

  for (const auto& input : inputs)
    std::cout << worstLine(input.name, worstByInput.at(input.name)) << "\n";
  std::cout << bench::figureLine("delay_error_ratio", worstDelay) << "\n";
  std::cout << bench::figureLine("slew_error_ratio", worstSlew) << "\n";
  std::cout << "points_compared = " << points << std::endl;

  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  char text[96];
  std::snprintf(text, sizeof text, "solver_bench: %zu jobs on %d workers in %.1f s wall\n", jobs.size(), workers,
                seconds);
  std::cerr << text;
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return runBench(argc, argv);
  } catch (const std::exception& error) {
    std::cerr << "solver_bench: " << error.what() << "\n";
    return 1;
  }
}

// Run times of ubtau simulate against ngspice -b on one 200-node deck, and of
// ubtau simulate on long chains
#include <boost/program_options.hpp>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "spice/ngspice.h"
#include "solver/bench_deck.h"

namespace options = boost::program_options;
using namespace ubtau;

namespace {

struct Usage {
  double wall = 0, cpu = 0;  // s
  long peakKilobytes = 0;
};

// One run of a program in its folder, with its output in a log there
Usage timedRun(const std::vector<std::string>& arguments, const std::string& folder, const std::string& log) {
  std::vector<std::string> inFolder{"env", "-C", folder};
  inFolder.insert(inFolder.end(), arguments.begin(), arguments.end());
  auto start = std::chrono::steady_clock::now();
  auto usage = spice::runProgram(inFolder, folder + "/" + log, {{"OMP_NUM_THREADS", "1"}});
  Usage result;
  result.wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  result.cpu = usage.cpuSeconds;
  result.peakKilobytes = usage.peakKilobytes;
  return result;
}

double median(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

// ngspice settings tried against the tight reference, named for the table
struct Setting {
  std::string name, options;
  double printStep;  // s, the tran command's TSTEP; 0 keeps the deck's 0.1 ps
};

double worstRatio(const std::vector<bench::NodeTiming>& run, const std::vector<bench::NodeTiming>& reference) {
  double worst = 0;
  for (size_t k = 0; k < run.size(); ++k) {
    auto point = bench::comparePoint("", "", "", run[k], reference[k]);
    worst = std::max({worst, point.delayRatio, point.slewRatio()});
  }
  return worst;
}

}  // namespace

int main(int argc, char** argv) {
  std::string casesFolder = "tests/cases", ubtauPath = "build/app/ubtau", runFolder = "build/solver-timing";
  std::string caseName = "chain_200_a", inputName = "ramp50";
  int repeat = 5;
  options::options_description description("solver_timing");
  description.add_options()
      ("help", "this text")
      ("cases", options::value(&casesFolder)->default_value(casesFolder), "folder of manifest.csv")
      ("ubtau", options::value(&ubtauPath)->default_value(ubtauPath), "ubtau program")
      ("run-folder", options::value(&runFolder)->default_value(runFolder), "folder for decks and logs")
      ("case", options::value(&caseName)->default_value(caseName), "the timed deck's case")
      ("input", options::value(&inputName)->default_value(inputName), "the timed deck's input")
      ("repeat", options::value(&repeat)->default_value(repeat), "runs of each program, median taken");
  options::variables_map values;
  try {
    options::store(options::parse_command_line(argc, argv, description), values);
    if (values.count("help")) {
      std::cout << description;
      return 0;
    }
    options::notify(values);

    // every program runs inside its own folder
    ubtauPath = std::filesystem::absolute(ubtauPath).string();
    spice::makeFolders(runFolder);

    // the 200-node deck
    const bench::BenchCase* timed = nullptr;
    auto cases = bench::loadCases(casesFolder);
    for (const auto& benchCase : cases)
      if (benchCase.name == caseName)
        timed = &benchCase;
    if (!timed)
      throw std::runtime_error("no case " + caseName + " in " + casesFolder);
    invariants::Input input;
    for (const auto& candidate : invariants::standardInputs())
      if (candidate.name == inputName)
        input = candidate;
    if (input.name.empty())
      throw std::runtime_error("no input " + inputName);
    double stop = bench::stopTime(*timed, input);
    std::string folder = runFolder + "/deck";
    spice::makeFolders(folder);
    bench::writeFile(folder + "/deck.sp", bench::solverDeck(*timed, input));

    std::string title = caseName + " under " + inputName;
    // the reference, then ngspice settings from the loosest on
    std::vector<Setting> settings{
        {"reference", bench::referenceOptions, 0},
        {"defaults, TSTEP = TSTOP/50", "", stop / 50},
        {"defaults, TSTEP = TSTOP/200", "", stop / 200},
        {"defaults, TSTEP = TSTOP/1000", "", stop / 1000},
        {"reltol=1e-4, TSTEP = TSTOP/50", "reltol=1e-4", stop / 50},
        {"reltol=1e-4, TSTEP = TSTOP/200", "reltol=1e-4", stop / 200},
        {"reltol=1e-4, TSTEP = TSTOP/1000", "reltol=1e-4", stop / 1000},
        {"reltol=1e-5, TSTEP = TSTOP/50", "reltol=1e-5", stop / 50},
        {"reltol=1e-5, TSTEP = TSTOP/200", "reltol=1e-5", stop / 200},
        {"defaults, TSTEP = 0.1 ps", "", 0}};
    std::vector<std::string> deckNames;
    std::vector<std::vector<bench::NodeTiming>> results;
    for (size_t s = 0; s < settings.size(); ++s) {
      std::string analysis =
          settings[s].printStep > 0 ? "tran " + number(settings[s].printStep) + " " + number(stop) : "run";
      std::string name = "ngspice_" + std::to_string(s) + ".sp";
      std::string where = title + ", " + settings[s].name;
      bench::writeFile(folder + "/" + name, bench::referenceDeck(*timed, where, settings[s].options, analysis));
      timedRun({"ngspice", "-b", name}, folder, name + ".log");
      results.push_back(bench::readReference(folder + "/" + name + ".log", timed->nodes, where));
      deckNames.push_back(name);
    }
    timedRun({ubtauPath, "simulate", "deck.sp", "--output", "ubtau.csv", "--statistics"}, folder, "ubtau.log");
    auto solver = bench::readSolverResults(folder + "/ubtau.csv", timed->nodes, title + " ubtau");

    // the loosest setting that meets the limit against the reference
    std::vector<double> ratio(settings.size());
    std::vector<Usage> once(settings.size());
    size_t matched = 0;
    for (size_t s = 0; s < settings.size(); ++s) {
      ratio[s] = worstRatio(results[s], results[0]);
      once[s] = timedRun({"ngspice", "-b", deckNames[s]}, folder, deckNames[s] + ".log");
      if (s > 0 && matched == 0 && ratio[s] <= 1)
        matched = s;
    }

    std::cout << "## ngspice settings on " << title << " (" << timed->nodes.size() << " nodes)\n\n"
              << "Each setting ran the same deck.sp and is compared with the reference on every node. The loosest "
                 "setting that meets the limit is the first one below the reference, in this order, whose worst "
                 "ratio is at most 1.\n\n"
              << "| setting | worst error ratio against the reference | CPU s, one run |\n|---|---|---|\n";
    for (size_t s = 0; s < settings.size(); ++s)
      std::cout << "| " << settings[s].name << " | " << number(ratio[s]) << " | " << number(once[s].cpu) << " |\n";
    std::cout << "\nubtau simulate against the reference: worst error ratio " << number(worstRatio(solver, results[0]))
              << "\n\n";

    // side by side, interleaved
    std::vector<std::vector<double>> wall(3), cpu(3);
    std::vector<std::vector<std::string>> commands{
        {ubtauPath, "simulate", "deck.sp", "--output", "ubtau.csv"},
        {"ngspice", "-b", deckNames[0]},
        {"ngspice", "-b", deckNames[matched]}};
    for (int r = 0; r < repeat; ++r)
      for (size_t c = 0; c < commands.size(); ++c) {
        auto usage = timedRun(commands[c], folder, "timed_" + std::to_string(c) + ".log");
        wall[c].push_back(usage.wall);
        cpu[c].push_back(usage.cpu);
      }
    std::vector<std::string> labels{"ubtau simulate", "ngspice -b, reference", "ngspice -b, " + settings[matched].name};
    std::cout << "## Run time, median of " << repeat << " interleaved runs\n\n"
              << "Each program ran as its own process in the same folder, one after the other in turn, and the "
                 "kernel's account of the child gives its CPU time.\n\n"
              << "| program | wall s | CPU s | wall ratio to ubtau | CPU ratio to ubtau |\n|---|---|---|---|---|\n";
    for (size_t c = 0; c < commands.size(); ++c)
      std::cout << "| " << labels[c] << " | " << number(median(wall[c])) << " | " << number(median(cpu[c])) << " | "
                << number(median(wall[c]) / median(wall[0])) << " | " << number(median(cpu[c]) / median(cpu[0]))
                << " |\n";

    // chains of fixed total R and C, so every length has the same time constants
    std::cout << "\n## Chains, ubtau simulate, every node reported\n\n"
              << "Every chain has 2 kohm and 500 fF in all, so its time constants do not change with its length, "
                 "and runs under a 50 ps ramp to 10 ns. The step count stays the same, so the CPU time per node "
                 "shows how a run grows with the net.\n\n"
              << "| nodes | steps | wall s | CPU s | CPU per node, us | CPU per node and step, ns | peak memory, MB |\n"
              << "|---|---|---|---|---|---|---|\n";
    for (int nodes : {1000, 10000, 100000}) {
      std::string chainFolder = runFolder + "/chain_" + std::to_string(nodes);
      spice::makeFolders(chainFolder);
      std::ostringstream deck;
      double segmentR = 2000.0 / nodes, segmentC = 500e-15 / nodes;
      deck << "* chain of " << nodes << " sections, 2 kohm and 500 fF in all\n";
      deck << "vin n0 0 pwl(0 0 50p 1)\n";
      for (int i = 1; i <= nodes; ++i)
        deck << "r" << i << " n" << i - 1 << " n" << i << " " << number(segmentR) << "\nc" << i << " n" << i << " 0 "
             << number(segmentC) << "\n";
      deck << ".tran 0.1p 10n\n.end\n";
      bench::writeFile(chainFolder + "/deck.sp", deck.str());
      auto usage = timedRun({ubtauPath, "simulate", "deck.sp", "--output", "ubtau.csv", "--statistics"}, chainFolder,
                            "ubtau.log");
      std::ifstream log(chainFolder + "/ubtau.log");
      std::string text((std::istreambuf_iterator<char>(log)), std::istreambuf_iterator<char>());
      long steps = 0;
      auto at = text.find(" nodes, ");
      if (at == std::string::npos || std::sscanf(text.c_str() + at, " nodes, %ld steps", &steps) != 1 || steps <= 0)
        throw std::runtime_error("no step count in " + chainFolder + "/ubtau.log");
      double perNode = usage.cpu / nodes;
      std::cout << "| " << nodes << " | " << steps << " | " << number(usage.wall) << " | " << number(usage.cpu) << " | "
                << number(perNode * 1e6) << " | " << number(perNode / steps * 1e9) << " | "
                << number(usage.peakKilobytes / 1024.0) << " |\n";
    }
  } catch (const std::exception& error) {
    std::cerr << "solver_timing: " << error.what() << "\n";
    return 1;
  }
  return 0;
}

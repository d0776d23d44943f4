#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "cases/cases.h"
#include "ceff/delay_report.h"
#include "spice/ngspice.h"
#include "invariants/checks.h"
#include "pi/pi_model.h"
#include "sdf/sdf_writer.h"
#include "spef/reduced_spef.h"
#include "spef/spef_reader.h"

using namespace ubtau;

namespace {

const std::string root = UBTAU_SOURCE_DIR;
const std::string runRoot = UBTAU_BINARY_DIR "/opensta";
const std::string ubtauBinary = UBTAU_BINARY;
const std::string libertyPath = root + "/lib/tt/sg13g2_dfrbp_1.lib";

// OpenSTA keeps floats, so reading back costs about 6e-8
constexpr double readTolerance = 1e-6;
constexpr double reductionTolerance = 1e-3;
constexpr int runSeconds = 300;

const std::vector<std::string> openStaChecks{"opensta-read-pi-rise", "opensta-read-pi-fall", "opensta-read-elmore",
                                             "opensta-reduction-rise", "opensta-reduction-fall"};

bool ownsOpenStaCheck(const std::string& check) { return check.rfind("opensta-", 0) == 0; }

const std::string caseFolder = root + "/tests/cases/";
const std::string unseenFolder = caseFolder + "unseen/";

std::vector<std::string> caseNames(const std::string& folder = caseFolder) {
  std::vector<std::string> names;
  for (const auto& row : cases::readManifest(folder + "manifest.csv"))
    names.push_back(row.name);
  return names;
}

cases::ManifestRow caseRow(const std::string& name, const std::string& folder = caseFolder) {
  for (const auto& row : cases::readManifest(folder + "manifest.csv"))
    if (row.name == name)
      return row;
  throw std::runtime_error("no case " + name + " in " + folder + "manifest.csv");
}

std::string readText(const std::string& path) {
  std::ifstream file(path);
  if (!file)
    throw std::runtime_error("cannot read " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// Parsing the session output
class StaOutputError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

enum class SessionKind { reduced, detailed };

struct StaSession {
  std::string driver;                                  // OpenSTA pin name
  std::optional<pi::PiModel> piRise, piFall;           // SI
  std::vector<std::pair<std::string, double>> elmore;  // OpenSTA pin name, s
  double arcRise = 0, arcFall = 0;                     // ps
  std::vector<std::string> complaints;                 // lines with Warning or Error
};

double parseNumber(const std::string& word, const std::string& line) {
  const char* begin = word.c_str();
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(begin, &end);
  if (word.empty() || end != begin + word.size() || errno == ERANGE || !std::isfinite(value))
    throw StaOutputError("not a number \"" + word + "\" in: " + line);
  return value;
}

// The words of a line that begins with "result", or none; a line with Warning
// or Error in it is kept as a complaint
std::vector<std::string> resultWords(const std::string& line, std::vector<std::string>& complaints) {
  if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
    complaints.push_back(line);
  std::istringstream words(line);
  std::vector<std::string> word;
  for (std::string w; words >> w;)
    word.push_back(w);
  if (word.empty() || word[0] != "result")
    return {};
  return word;
}

// Only the lines that begin with "result" carry values. A garbled, repeated
// or missing value throws. A reduced file gives OpenSTA no fall pi (it keeps
// the one pi under rise), so an empty "pi fall" is allowed there alone.
StaSession parseSession(const std::string& text, SessionKind kind) {
  StaSession session;
  std::map<std::string, int> seen;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    auto word = resultWords(line, session.complaints);
    if (word.empty())
      continue;
    if (word.size() < 2)
      throw StaOutputError("result line with no value: " + line);

    const std::string& what = word[1];
    std::string key = what == "driver" || word.size() < 3 ? what : what + " " + word[2];
    if (seen[key]++)
      throw StaOutputError("repeated " + key + ": " + line);

    if (what == "driver") {
      if (word.size() != 3)
        throw StaOutputError("garbled driver line: " + line);
      session.driver = word[2];
    } else if (what == "pi" && word.size() >= 3 && (word[2] == "rise" || word[2] == "fall")) {
      std::optional<pi::PiModel> model;
      if (word.size() == 6)
        model = pi::PiModel{parseNumber(word[3], line), parseNumber(word[4], line), parseNumber(word[5], line)};
      else if (word.size() != 3)
        throw StaOutputError("a pi needs three values: " + line);
      (word[2] == "rise" ? session.piRise : session.piFall) = model;
    } else if (what == "elmore") {
      if (word.size() != 4)
        throw StaOutputError("garbled Elmore line: " + line);
      session.elmore.emplace_back(word[2], parseNumber(word[3], line));
    } else if (what == "arc" && word.size() == 4 && (word[2] == "rise" || word[2] == "fall")) {
      (word[2] == "rise" ? session.arcRise : session.arcFall) = parseNumber(word[3], line);
    } else {
      throw StaOutputError("unknown result line: " + line);
    }
  }

  std::vector<std::string> required{"driver", "pi rise", "pi fall", "arc rise", "arc fall"};
  if (kind == SessionKind::reduced)
    required.push_back("elmore");
  for (const auto& key : required) {
    bool found = key == "elmore" ? !session.elmore.empty() : seen.count(key) > 0;
    if (!found)
      throw StaOutputError("no " + key + " value in the OpenSTA output");
  }
  if (!session.piRise)
    throw StaOutputError("OpenSTA has no rise pi at the driver");
  if (kind == SessionKind::detailed && !session.piFall)
    throw StaOutputError("OpenSTA has no fall pi at the driver after its own reduction");
  return session;
}

// Arrivals after read_sdf, in ps, keyed by OpenSTA pin and edge. A
// garbled, repeated or missing value throws, and so does a pin with one
// edge only.
struct ArrivalSession {
  std::string driver;
  std::map<std::pair<std::string, std::string>, double> arrivals;
  std::vector<std::string> complaints;
};

ArrivalSession parseArrivals(const std::string& text) {
  ArrivalSession session;
  std::istringstream lines(text);
  std::string line;
  bool driverSeen = false;
  while (std::getline(lines, line)) {
    auto word = resultWords(line, session.complaints);
    if (word.empty())
      continue;

    if (word.size() >= 2 && word[1] == "driver") {
      if (word.size() != 3)
        throw StaOutputError("garbled driver line: " + line);
      if (driverSeen)
        throw StaOutputError("repeated driver: " + line);
      driverSeen = true;
      session.driver = word[2];
    } else if (word.size() >= 2 && word[1] == "arrival") {
      if (word.size() != 5 || (word[3] != "rise" && word[3] != "fall"))
        throw StaOutputError("garbled arrival line: " + line);
      auto key = std::make_pair(word[2], word[3]);
      if (session.arrivals.count(key))
        throw StaOutputError("repeated arrival: " + line);
      session.arrivals[key] = parseNumber(word[4], line);
    } else {
      throw StaOutputError("unknown result line: " + line);
    }
  }

  if (!driverSeen)
    throw StaOutputError("no driver in the OpenSTA output");
  for (const auto& [key, arrival] : session.arrivals) {
    std::string other = key.second == "rise" ? "fall" : "rise";
    if (!session.arrivals.count({key.first, other}))
      throw StaOutputError("no " + other + " arrival at " + key.first);
  }
  if (!session.arrivals.count({session.driver, "rise"}))
    throw StaOutputError("no arrival at the driver " + session.driver);
  return session;
}

// OpenSTA writes instance/pin, SPEF instance:pin
std::string spefPinName(std::string name) {
  auto slash = name.rfind('/');
  if (slash != std::string::npos)
    name[slash] = ':';
  return name;
}

// Comparing values
double relative(double value, double reference) {
  if (value == reference)
    return 0;
  return std::fabs(value - reference) / std::fabs(reference);
}

double piDifference(const pi::PiModel& value, const pi::PiModel& reference) {
  return std::max({relative(value.near, reference.near), relative(value.resistance, reference.resistance),
                   relative(value.far, reference.far)});
}

std::string format(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string format(const pi::PiModel& model) {
  return format(model.near) + " " + format(model.resistance) + " " + format(model.far);
}

// Compares a pi that OpenSTA holds with ubtau's, adding a miss when it is
// absent or off by more than the tolerance. Returns the difference.
double comparePi(const std::string& caseName, const std::string& node, const std::string& check,
                 const std::optional<pi::PiModel>& openSta, const pi::PiModel& ubtau, double tolerance,
                 std::vector<invariants::Miss>& misses) {
  if (!openSta) {
    misses.push_back({caseName, node, check, "ubtau " + format(ubtau) + ", OpenSTA has no pi"});
    return INFINITY;
  }
  double difference = piDifference(*openSta, ubtau);
  if (!(difference <= tolerance))
    misses.push_back({caseName, node, check,
                      "ubtau " + format(ubtau) + ", OpenSTA " + format(*openSta) + ", relative difference " +
                          format(difference)});
  return difference;
}

// One case's run folder and programs
class CaseRun {
 public:
  explicit CaseRun(const cases::ManifestRow& row, const std::string& cases = caseFolder,
                   const std::string& runs = runRoot)
      : name_(row.name), folder_(runs + "/" + row.name), spef_(cases + row.spef), verilog_(cases + row.verilog) {
    std::filesystem::create_directories(folder_);
  }

  spef::ReducedNet reduce(const std::string& pinCapacitance) {
    std::string output = folder_ + "/reduced-" + pinCapacitance + ".spef";
    std::vector<std::string> arguments{ubtauBinary, "reduce", spef_, "--lib", libertyPath, "--output", output};
    if (pinCapacitance != "capacitance") {
      arguments.push_back("--pin-capacitance");
      arguments.push_back(pinCapacitance);
    }
    spice::runProgram(arguments, folder_ + "/reduce-" + pinCapacitance + ".log", {}, runSeconds);

    auto nets = spef::readReducedSpef(output);
    if (nets.size() != 1 || nets[0].net != name_)
      throw std::runtime_error(output + " does not hold exactly the net " + name_);
    return nets[0];
  }

  StaSession session(SessionKind kind, const std::string& spef) {
    std::string stem = kind == SessionKind::reduced ? "reduced_net" : "detailed_net";
    std::string log = folder_ + "/" + stem + ".log";
    spice::runProgram({"sta", "-no_init", "-exit", root + "/sta/" + stem + ".tcl"}, log,
                        {{"UBTAU_DESIGN", name_},
                         {"UBTAU_LIBERTY", libertyPath},
                         {"UBTAU_VERILOG", verilog_},
                         {"UBTAU_SPEF", spef}},
                        runSeconds);
    try {
      return parseSession(readText(log), kind);
    } catch (const StaOutputError& error) {
      throw StaOutputError(std::string(error.what()) + ", see " + log);
    }
  }

  // ubtau's refusal as it printed it, after "ubtau COMMAND: ". A crash or a
  // time-out, which prints no such line, throws.
  std::optional<std::string> ubtau(std::vector<std::string> arguments, const std::string& stem) {
    std::string log = folder_ + "/" + stem + ".log";
    arguments.insert(arguments.begin(), ubtauBinary);
    try {
      spice::runProgram(arguments, log, {}, runSeconds);
      return std::nullopt;
    } catch (const spice::SimulationError&) {
      std::string prefix = "ubtau " + arguments[1] + ": ";
      std::istringstream lines(readText(log));
      std::optional<std::string> refusal;
      for (std::string line; std::getline(lines, line);)
        if (line.rfind(prefix, 0) == 0)
          refusal = line.substr(prefix.size());
      if (!refusal)
        throw;
      return refusal;
    }
  }

  ArrivalSession sdfSession(const std::string& reducedSpef, const std::string& sdf) {
    std::string log = folder_ + "/sdf_net.log";
    spice::runProgram({"sta", "-no_init", "-exit", root + "/sta/sdf_net.tcl"}, log,
                        {{"UBTAU_DESIGN", name_},
                         {"UBTAU_LIBERTY", libertyPath},
                         {"UBTAU_VERILOG", verilog_},
                         {"UBTAU_SPEF", reducedSpef},
                         {"UBTAU_SDF", sdf}},
                        runSeconds);
    try {
      return parseArrivals(readText(log));
    } catch (const StaOutputError& error) {
      throw StaOutputError(std::string(error.what()) + ", see " + log);
    }
  }

  const std::string& spef() const { return spef_; }
  const std::string& folder() const { return folder_; }

 private:
  std::string name_, folder_, spef_, verilog_;
};

}  // namespace

// Parsing of the session output
const char* const goodReduced =
    "OpenSTA 3.1.0\n"
    "result driver drv/Q\n"
    "   0.2629  191.0943 ^ s1/RESET_B (sg13g2_dfrbp_1)\n"
    "result pi rise 2.3321559307077624e-15 34.32387924194336 6.878071009063739e-15\n"
    "result pi fall \n"
    "result elmore s1/RESET_B 2.6303923774360916e-13\n"
    "result arc rise 190.831345\n"
    "result arc fall 157.749161\n";

TEST(StaOutput, ReadsEveryValue) {
  auto session = parseSession(goodReduced, SessionKind::reduced);
  EXPECT_EQ(session.driver, "drv/Q");
  ASSERT_TRUE(session.piRise);
  EXPECT_DOUBLE_EQ(session.piRise->near, 2.3321559307077624e-15);
  EXPECT_DOUBLE_EQ(session.piRise->resistance, 34.32387924194336);
  EXPECT_DOUBLE_EQ(session.piRise->far, 6.878071009063739e-15);
  EXPECT_FALSE(session.piFall);
  ASSERT_EQ(session.elmore.size(), 1u);
  EXPECT_EQ(spefPinName(session.elmore[0].first), "s1:RESET_B");
  EXPECT_DOUBLE_EQ(session.elmore[0].second, 2.6303923774360916e-13);
  EXPECT_DOUBLE_EQ(session.arcRise, 190.831345);
  EXPECT_DOUBLE_EQ(session.arcFall, 157.749161);
  EXPECT_TRUE(session.complaints.empty());
}

TEST(StaOutput, GarbledValuesThrow) {
  std::string text = goodReduced;
  auto replaced = [&](const std::string& from, const std::string& to) {
    std::string copy = text;
    copy.replace(copy.find(from), from.size(), to);
    return copy;
  };
  EXPECT_THROW(parseSession(replaced("190.831345", "190.83x"), SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession(replaced("190.831345", "nan"), SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession(replaced("34.32387924194336 ", ""), SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession(replaced("2.6303923774360916e-13", ""), SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession(replaced("result arc fall", "result arc fell"), SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession(text + "result arc rise 190.8\n", SessionKind::reduced), StaOutputError);
}

TEST(StaOutput, MissingValuesThrow) {
  std::string text = goodReduced;
  auto without = [&](const std::string& line) {
    std::string copy = text;
    copy.erase(copy.find(line), line.size() + 1);
    return copy;
  };
  EXPECT_THROW(parseSession(without("result arc fall 157.749161"), SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession(without("result driver drv/Q"), SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession(without("result elmore s1/RESET_B 2.6303923774360916e-13"), SessionKind::reduced),
               StaOutputError);
  EXPECT_THROW(parseSession(without("result pi fall "), SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession("", SessionKind::detailed), StaOutputError);

  // an empty rise pi, and an empty fall pi after OpenSTA's own reduction
  std::string riseLine = "result pi rise 2.3321559307077624e-15 34.32387924194336 6.878071009063739e-15";
  std::string noRise = text;
  noRise.replace(noRise.find(riseLine), riseLine.size(), "result pi rise");
  EXPECT_THROW(parseSession(noRise, SessionKind::reduced), StaOutputError);
  EXPECT_THROW(parseSession(text, SessionKind::detailed), StaOutputError);
}

TEST(StaOutput, FindsWarningsAndErrors) {
  std::string text = goodReduced;
  auto session = parseSession(text + "Warning 1650: reduced.spef line 17, net chain_5_a not found.\n",
                              SessionKind::reduced);
  ASSERT_EQ(session.complaints.size(), 1u);
  EXPECT_NE(session.complaints[0].find("1650"), std::string::npos);
  EXPECT_EQ(parseSession("Error: 1570 No network has been linked.\n" + text, SessionKind::reduced).complaints.size(),
            1u);
}

// Every case read in OpenSTA, reduced and detailed
class OpenSta : public testing::TestWithParam<std::string> {};

TEST_P(OpenSta, ReadsAndReducesLikeUbtau) {
  const std::string& name = GetParam();
  CaseRun run(caseRow(name));

  auto reduced = run.reduce("capacitance");
  auto reducedRise = run.reduce("rise_capacitance");
  auto reducedFall = run.reduce("fall_capacitance");

  auto read = run.session(SessionKind::reduced, run.folder() + "/reduced-capacitance.spef");
  auto own = run.session(SessionKind::detailed, run.spef());
  for (const auto* session : {&read, &own}) {
    std::string lines;
    for (const auto& line : session->complaints)
      lines += "\n  " + line;
    EXPECT_TRUE(session->complaints.empty()) << "OpenSTA complained on " << name << ":" << lines;
  }
  ASSERT_EQ(reduced.driver, "drv:Q");
  ASSERT_EQ(spefPinName(read.driver), reduced.driver);
  ASSERT_EQ(spefPinName(own.driver), reduced.driver);

  // the reduced file as OpenSTA holds it
  std::vector<invariants::Miss> misses;
  const std::string& driver = reduced.driver;
  double piRise = comparePi(name, driver, "opensta-read-pi-rise", read.piRise, reduced.pi, readTolerance, misses);
  double piFall = comparePi(name, driver, "opensta-read-pi-fall", read.piFall, reduced.pi, readTolerance, misses);

  std::map<std::string, double> openStaElmore;
  for (const auto& [pin, elmore] : read.elmore)
    openStaElmore[spefPinName(pin)] = elmore;
  double elmoreDifference = 0;
  for (const auto& load : reduced.loads) {
    auto found = openStaElmore.find(load.pin);
    if (found == openStaElmore.end()) {
      ADD_FAILURE() << name << ": OpenSTA gave no Elmore delay for " << load.pin;
      continue;
    }
    double difference = relative(found->second, load.elmore);
    elmoreDifference = std::max(elmoreDifference, difference);
    if (!(difference <= readTolerance))
      misses.push_back({name, load.pin, "opensta-read-elmore",
                        "ubtau " + format(load.elmore) + " s, OpenSTA " + format(found->second) +
                            " s, relative difference " + format(difference)});
    openStaElmore.erase(found);
  }
  for (const auto& [pin, elmore] : openStaElmore)
    ADD_FAILURE() << name << ": OpenSTA load " << pin << " is not in the reduced SPEF";

  // OpenSTA's own reduction against ubtau's, per edge
  double reductionRise =
      comparePi(name, driver, "opensta-reduction-rise", own.piRise, reducedRise.pi, reductionTolerance, misses);
  double reductionFall =
      comparePi(name, driver, "opensta-reduction-fall", own.piFall, reducedFall.pi, reductionTolerance, misses);

  auto comparison = invariants::compareWithList(name, misses, invariants::listedMisses(root + "/signoff/pending"),
                                                ownsOpenStaCheck);
  EXPECT_TRUE(comparison.exact()) << comparison.describe();

  std::printf("%s: CLK->Q detailed %.6f/%.6f ps, reduced %.6f/%.6f ps (rise/fall); relative difference read-pi "
              "%.3g/%.3g, read-elmore %.3g, reduction %.3g/%.3g\n",
              name.c_str(), own.arcRise, own.arcFall, read.arcRise, read.arcFall, piRise, piFall, elmoreDifference,
              reductionRise, reductionFall);
  RecordProperty("arc_rise_detailed_ps", format(own.arcRise));
  RecordProperty("arc_fall_detailed_ps", format(own.arcFall));
  RecordProperty("arc_rise_reduced_ps", format(read.arcRise));
  RecordProperty("arc_fall_reduced_ps", format(read.arcFall));
  RecordProperty("reduction_rise", format(reductionRise));
  RecordProperty("reduction_fall", format(reductionFall));
}

INSTANTIATE_TEST_SUITE_P(Cases, OpenSta, testing::ValuesIn(caseNames()),
                         [](const testing::TestParamInfo<std::string>& info) { return info.param; });

// Every listed OpenSTA row names a case, a pin of its net and one of the checks
TEST(ListedOpenStaMisses, NameCasesAndPins) {
  auto names = caseNames();
  for (const auto& [key, reason] : invariants::listedMisses(root + "/signoff/pending")) {
    auto [caseName, node, check, values] = invariants::missFromKey(key);
    if (!ownsOpenStaCheck(check))
      continue;

    bool knownCheck = std::find(openStaChecks.begin(), openStaChecks.end(), check) != openStaChecks.end();
    EXPECT_TRUE(knownCheck) << key << ": no such check";
    bool knownCase = std::find(names.begin(), names.end(), caseName) != names.end();
    EXPECT_TRUE(knownCase) << key << ": no such case";
    if (!knownCase)
      continue;

    auto tree = spef::readNet(caseFolder + caseRow(caseName).spef);
    bool wantsDriver = check != "opensta-read-elmore";
    bool knownPin = std::any_of(tree.pins.begin(), tree.pins.end(), [&](const rctree::Pin& pin) {
      return pin.name == node && pin.driver == wantsDriver;
    });
    EXPECT_TRUE(knownPin) << key << ": " << node << " is not " << (wantsDriver ? "the driver" : "a load") << " of "
                          << caseName;
  }
}

// Parsing of the arrivals after read_sdf
const char* const goodArrivals =
    "OpenSTA 3.1.0\n"
    "result driver drv/Q\n"
    "result arrival drv/Q rise 248.945007\n"
    "result arrival drv/Q fall 225.994995\n"
    "result arrival s1/CLK rise 249.415024\n"
    "result arrival s1/CLK fall 226.464996\n";

TEST(StaArrivals, ReadsEveryValue) {
  auto session = parseArrivals(goodArrivals);
  EXPECT_EQ(session.driver, "drv/Q");
  ASSERT_EQ(session.arrivals.size(), 4u);
  EXPECT_DOUBLE_EQ(session.arrivals.at({"drv/Q", "rise"}), 248.945007);
  EXPECT_DOUBLE_EQ(session.arrivals.at({"drv/Q", "fall"}), 225.994995);
  EXPECT_DOUBLE_EQ(session.arrivals.at({"s1/CLK", "rise"}), 249.415024);
  EXPECT_DOUBLE_EQ(session.arrivals.at({"s1/CLK", "fall"}), 226.464996);
  EXPECT_TRUE(session.complaints.empty());
}

TEST(StaArrivals, GarbledRepeatedAndMissingValuesThrow) {
  std::string text = goodArrivals;
  auto replaced = [&](const std::string& from, const std::string& to) {
    std::string copy = text;
    copy.replace(copy.find(from), from.size(), to);
    return copy;
  };
  EXPECT_THROW(parseArrivals(replaced("249.415024", "249.4x")), StaOutputError);
  EXPECT_THROW(parseArrivals(replaced("249.415024", "inf")), StaOutputError);
  EXPECT_THROW(parseArrivals(replaced(" 249.415024", "")), StaOutputError);
  EXPECT_THROW(parseArrivals(replaced("s1/CLK fall", "s1/CLK fell")), StaOutputError);
  EXPECT_THROW(parseArrivals(replaced("result arrival s1/CLK fall 226.464996\n", "")), StaOutputError);
  EXPECT_THROW(parseArrivals(replaced("result driver drv/Q\n", "")), StaOutputError);
  EXPECT_THROW(parseArrivals(replaced("result arrival drv/Q rise 248.945007\nresult arrival drv/Q fall 225.994995\n",
                                      "")),
               StaOutputError);
  EXPECT_THROW(parseArrivals(text + "result arrival s1/CLK rise 249.4\n"), StaOutputError);
  EXPECT_THROW(parseArrivals(text + "result driver drv/Q\n"), StaOutputError);
  EXPECT_THROW(parseArrivals(text + "result slew s1/CLK rise 20\n"), StaOutputError);
  EXPECT_THROW(parseArrivals(""), StaOutputError);
}

TEST(StaArrivals, FindsWarningsAndErrors) {
  std::string text = goodArrivals;
  auto session = parseArrivals(text + "Warning 195: net.sdf line 21, pin s9/D not found.\n");
  ASSERT_EQ(session.complaints.size(), 1u);
  EXPECT_NE(session.complaints[0].find("s9/D"), std::string::npos);
  EXPECT_EQ(parseArrivals("Error: net.sdf, 3 syntax error\n" + text).complaints.size(), 1u);
}

// Every case of both sets read in OpenSTA with ubtau's SDF over its reduced
// SPEF. An arrival may differ from ubtau's own delay by the rounding of the
// IOPATH and the INTERCONNECT value and by OpenSTA's float storage, two
// units of the SDF's last decimal at its 1ns timescale in all.
const double arrivalTolerance = 2 * std::pow(10.0, -sdf::decimals) * 1e-9;
constexpr double openStaTimeUnit = 1e-12;  // set_cmd_units -time ps in net_setup.tcl
const std::string sdfSlew = "0.1";

struct CaseFile {
  std::string folder;  // of the manifest
  std::string name;
};

void PrintTo(const CaseFile& file, std::ostream* out) { *out << file.folder << file.name; }

std::vector<CaseFile> caseFiles(const std::string& folder) {
  std::vector<CaseFile> files;
  for (const auto& name : caseNames(folder))
    files.push_back({folder, name});
  return files;
}

class OpenStaSdf : public testing::TestWithParam<CaseFile> {};

TEST_P(OpenStaSdf, ArrivalsAreUbtauDelays) {
  const auto& [folder, name] = GetParam();
  auto row = caseRow(name, folder);
  CaseRun run(row, folder, runRoot + "/sdf");
  std::string sdf = run.folder() + "/" + name + ".sdf";
  std::filesystem::remove(sdf);

  auto sdfRefusal = run.ubtau({"sdf", run.spef(), "--lib", libertyPath, "--slew", sdfSlew, "--output", sdf}, "sdf");
  std::map<std::string, std::string> reportPath;
  std::map<std::string, std::optional<std::string>> delayRefusal;
  for (std::string edge : {"rise", "fall"}) {
    reportPath[edge] = run.folder() + "/delay-" + edge + ".txt";
    std::filesystem::remove(reportPath[edge]);
    delayRefusal[edge] = run.ubtau({"delay", run.spef(), "--lib", libertyPath, "--arc", "CLK-Q", "--edge", edge, "--slew",
                                    sdfSlew, "--output", reportPath[edge]},
                                   "delay-" + edge);
  }

  // A net whose Ceff lies past the load index is refused by both commands
  // alike, and ubtau sdf must then leave no file
  auto expected = delayRefusal["rise"] ? delayRefusal["rise"] : delayRefusal["fall"];
  if (sdfRefusal || expected) {
    EXPECT_EQ(sdfRefusal.value_or("(ran)"), expected.value_or("(ran)")) << name;
    EXPECT_FALSE(row.inRange) << name << " is within the load limit and was refused";
    EXPECT_NE(sdfRefusal.value_or("").find(" is outside "), std::string::npos) << name;
    EXPECT_FALSE(std::filesystem::exists(sdf)) << sdf;
    std::printf("%s: refused by ubtau sdf and ubtau delay: %s\n", name.c_str(), sdfRefusal.value_or("").c_str());
    RecordProperty("refused", sdfRefusal.value_or(""));
    return;
  }

  auto reduced = run.reduce("capacitance");
  auto rise = ceff::readDelayReportFile(reportPath["rise"]);
  auto fall = ceff::readDelayReportFile(reportPath["fall"]);
  auto session = run.sdfSession(run.folder() + "/reduced-capacitance.spef", sdf);

  std::string lines;
  for (const auto& line : session.complaints)
    lines += "\n  " + line;
  EXPECT_TRUE(session.complaints.empty()) << "OpenSTA complained on " << name << ":" << lines;
  ASSERT_EQ(reduced.driver, "drv:Q");
  ASSERT_EQ(spefPinName(session.driver), reduced.driver);

  std::map<std::pair<std::string, std::string>, double> arrival;
  for (const auto& [key, value] : session.arrivals)
    arrival[{spefPinName(key.first), key.second}] = value * openStaTimeUnit;

  // the driver pin takes the IOPATH alone, each load adds its INTERCONNECT
  double largest = 0;
  auto compare = [&](const std::string& pin, const std::string& edge, double ubtauDelay) {
    auto found = arrival.find({pin, edge});
    if (found == arrival.end()) {
      ADD_FAILURE() << name << ": OpenSTA gave no " << edge << " arrival at " << pin;
      return;
    }
    double difference = std::fabs(found->second - ubtauDelay);
    largest = std::max(largest, difference);
    EXPECT_LE(difference, arrivalTolerance)
        << name << " " << pin << " " << edge << ": OpenSTA " << format(found->second / openStaTimeUnit)
        << " ps, ubtau " << format(ubtauDelay / openStaTimeUnit) << " ps";
    arrival.erase(found);
  };
  compare(reduced.driver, "rise", rise.driverDelay);
  compare(reduced.driver, "fall", fall.driverDelay);
  for (const auto& sink : rise.sinks)
    compare(sink.pin, "rise", sink.delay);
  for (const auto& sink : fall.sinks)
    compare(sink.pin, "fall", sink.delay);
  for (const auto& [key, value] : arrival)
    ADD_FAILURE() << name << ": OpenSTA pin " << key.first << " (" << key.second << ") is not a load in ubtau's report";
  EXPECT_EQ(rise.sinks.size(), reduced.loads.size()) << name;

  std::printf("%s: %zu loads, largest arrival difference %.3g fs\n", name.c_str(), rise.sinks.size(),
              largest * 1e15);
  RecordProperty("largest_arrival_difference_fs", format(largest * 1e15));
}

INSTANTIATE_TEST_SUITE_P(Cases, OpenStaSdf, testing::ValuesIn(caseFiles(caseFolder)),
                         [](const testing::TestParamInfo<CaseFile>& info) { return info.param.name; });
INSTANTIATE_TEST_SUITE_P(Unseen, OpenStaSdf, testing::ValuesIn(caseFiles(unseenFolder)),
                         [](const testing::TestParamInfo<CaseFile>& info) { return info.param.name; });

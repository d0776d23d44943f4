// Error ratios of ubtau delay against ngspice, and the worst sink of each driver and arc class
#pragma once

#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <vector>

namespace ubtau::ceffbench {

// (ubtau - ngspice) over 5% of the ngspice value, or over 2 ps where that is
// larger, so positive when ubtau is late or slow
double signedErrorRatio(double ubtau, double ngspice);

// |signedErrorRatio|; 1 is the limit
double errorRatio(double ubtau, double ngspice);

// What the output that the arc does not drive is loaded with
enum class OtherLoad { ceff, light };
std::string otherLoadName(OtherLoad load);

// What drove the tree in ubtau: the characterised output stage, or the ramp behind Rd
enum class Driver { stage, thevenin };
std::string driverName(Driver driver);
const std::vector<Driver>& drivers();  // stage first

struct JobKey {
  std::string cell;  // the driving flip-flop
  std::string net;
  std::string arc;   // RELATED-OUTPUT
  std::string edge;  // of the output
  OtherLoad otherLoad = OtherLoad::ceff;

  std::string arcClass() const { return arc + " " + edge; }
};

// One sink, or the driver pin, timed by one driver; every value in SI
struct SinkRow {
  JobKey key;
  Driver driver = Driver::stage;
  std::string sideState;  // the testbench's, as the .stage file names it
  double inputSlew = 0, ceff = 0, rd = 0;
  bool rdLimited = false;
  std::string sink;
  double ubtauDelay = 0, ngspiceDelay = 0, delayRatio = 0;
  double ubtauSlew = 0, ngspiceSlew = 0, slewRatio = 0;
};

struct PlaybackRow {
  JobKey key;
  double lumpedDelay = 0, treeDelay = 0, ratio = 0;
};

SinkRow compareSink(const JobKey& key, Driver driver, const std::string& sink, double ubtauDelay,
                    double ngspiceDelay, double ubtauSlew, double ngspiceSlew);
PlaybackRow comparePlayback(const JobKey& key, double lumpedDelay, double treeDelay);

// The sink with the largest delay ratio and the one with the largest slew
// ratio; on a tie the first one added stays
class WorstPick {
 public:
  void add(const SinkRow& row);
  const std::optional<SinkRow>& delay() const { return delay_; }
  const std::optional<SinkRow>& slew() const { return slew_; }

 private:
  std::optional<SinkRow> delay_, slew_;
};

// One WorstPick for every driver, cell and arc class, the class named as
// JobKey::arcClass gives it
class WorstByArc {
 public:
  void add(const SinkRow& row) { picks_[{row.driver, row.key.cell, row.key.arcClass()}].add(row); }
  // nullptr for a driver, cell and arc class with no row
  const WorstPick* find(Driver driver, const std::string& cell, const std::string& arcClass) const;

 private:
  std::map<std::tuple<Driver, std::string, std::string>, WorstPick> picks_;
};

// Largest ratios over the rows of one driver and other load, of every cell
struct Figures {
  double delay = 0, slew = 0, playback = 0;
  size_t sinks = 0, playbacks = 0;
};
Figures figures(const std::vector<SinkRow>& rows, const std::vector<PlaybackRow>& playbacks, OtherLoad load,
                Driver driver);

}  // namespace ubtau::ceffbench

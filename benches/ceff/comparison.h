// Error ratios of ubtau delay against ngspice, and the worst sink of each arc class
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ubtau::ceffbench {

// |ubtau - ngspice| over 5% of the ngspice value, or over 2 ps where that is
// larger; 1 is the limit
double errorRatio(double ubtau, double ngspice);

// What the output that the arc does not drive is loaded with
enum class OtherLoad { ceff, light };
std::string otherLoadName(OtherLoad load);

struct JobKey {
  std::string net;
  std::string arc;   // RELATED-OUTPUT
  std::string edge;  // of the output
  OtherLoad otherLoad = OtherLoad::ceff;

  std::string arcClass() const { return arc + " " + edge; }
};

// Every value in SI
struct SinkRow {
  JobKey key;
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

SinkRow compareSink(const JobKey& key, const std::string& sink, double ubtauDelay, double ngspiceDelay,
                    double ubtauSlew, double ngspiceSlew);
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

// One WorstPick for every arc class, named as JobKey::arcClass gives it
class WorstByArc {
 public:
  void add(const SinkRow& row) { picks_[row.key.arcClass()].add(row); }
  // nullptr for an arc class with no row
  const WorstPick* find(const std::string& arcClass) const;

 private:
  std::map<std::string, WorstPick> picks_;
};

// Largest ratios over a set of rows
struct Figures {
  double delay = 0, slew = 0, playback = 0;
  size_t sinks = 0, playbacks = 0;
};
Figures figures(const std::vector<SinkRow>& rows, const std::vector<PlaybackRow>& playbacks, OtherLoad load);

}  // namespace ubtau::ceffbench

// ubtau's stage-driven sink timing against ngspice running the stage's own devices into the tree
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "cases/cases.h"
#include "replay.h"
#include "ceff/delay_report.h"
#include "stage/stage_model.h"

namespace ubtau::stagebench {

// |ubtau - ngspice| over 0.5% of the ngspice value or 0.1 ps, whichever is
// larger (the solver bench's own ratio); a value that is not finite is refused
double playbackRatio(double ubtau, double ngspice);

// One pin of one run: a sink, or the driver pin on the same tree run
struct PlaybackRow {
  std::string net;
  std::string arc;   // CLK-Q
  std::string edge;  // rise or fall, of the output
  std::string pin;   // INSTANCE:PIN as the SPEF names it
  bool driver = false;
  double ubtauDelay = 0, ngspiceDelay = 0;  // s, from the input's 50% point
  double ubtauSlew = 0, ngspiceSlew = 0;    // s, 20-80

  double delayRatio() const { return playbackRatio(ubtauDelay, ngspiceDelay); }
  double slewRatio() const { return playbackRatio(ubtauSlew, ngspiceSlew); }
  double ratio(const std::string& figure) const;  // delay or slew
};

// The row with the largest ratio of the figure; on a tie the first stays.
// No rows is an error.
struct WorstPlayback {
  size_t row = 0;
  double ratio = 0;
};
WorstPlayback worstPlayback(const std::vector<PlaybackRow>& rows, const std::string& figure);

// A row past the limit must stand in the pending list as
// misses:NET/PIN/stage-playback-FIGURE-CORNER-ARC-EDGE
// (misses:chain_5_c/s1:CLK/stage-playback-slew-tt-CLK-Q-rise); a listed row
// of the corner that holds, or that was not run, is stale.
std::string playbackKey(const std::string& corner, const PlaybackRow& row, const std::string& figure);
// The listed keys of one corner; an unreadable list is an error
std::set<std::string> listedPlayback(const std::string& pendingPath, const std::string& corner);
using PlaybackVerdict = MissVerdict;
PlaybackVerdict judgePlayback(const std::vector<PlaybackRow>& rows, const std::set<std::string>& listed,
                              const std::string& corner);

// The in-range row with the smallest total load; on a tie the first. A
// manifest with no in-range row is an error.
cases::ManifestRow lightestRow(const std::vector<cases::ManifestRow>& rows);

// What a job asked ubtau for
struct PlaybackRequest {
  std::string net;
  std::string related, output, edge;
  double slew = 0;  // s
};

// A report of another net, arc, edge or driver than stage, another input
// slew, or a Ceff or driver pin figure that is not a positive number is
// refused, naming the report
void checkReport(const ceff::DelayReport& report, const PlaybackRequest& request, const std::string& where);

// The nodes of a playback deck: the driver pin first, then the sinks
struct PlaybackProbes {
  std::string driver;
  std::vector<std::string> sinks;

  std::vector<std::string> nodes() const;
};

// What one ngspice run measured. inputSlew and ceff are the point the gate
// waveform was rebuilt at, as the deck states it.
struct PlaybackRun {
  double inputSlew = 0, ceff = 0;  // s, F
  double supply = 0;               // V
  std::map<std::string, double> start, delay, slew;  // by node; V, s, s
};

// A simulator error, a failed, missing, garbled or non-finite measure, and a
// log that does not exist are each a SimulationError naming `where`
PlaybackRun readPlaybackLog(const std::string& text, const PlaybackProbes& probes, const std::string& where);
PlaybackRun readPlaybackLogFile(const std::string& path, const PlaybackProbes& probes, const std::string& where);

// The log prints the point to six digits, so the report's Ceff and input
// slew must agree with it within 1e-5; a report and a run of different
// points are refused
void checkSamePoint(const ceff::DelayReport& report, const PlaybackRun& run, const std::string& where);

// Every node within 0.1% of vdd of the rail the output starts from, at the
// gate's first knot; the first node off it is named
void checkStarts(const PlaybackRun& run, bool outputRises, const std::string& where);

// The largest distance between the gate's PWL, sampled perSegment times an
// interval, and its curve, as a share of the swing; taken halfway between
// samples, where a straight chord of a cubic is furthest off
double pwlDeviation(const stage::GateWaveform& gate, int perSegment);

}  // namespace ubtau::stagebench

#include <gtest/gtest.h>

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <unistd.h>

#include "charact/characterizer.h"
#include "charact/worker.h"
#include "liberty/liberty.h"
#include "stage/stage_model.h"

using namespace ubtau;

namespace {

namespace fs = std::filesystem;

fs::path projectFolder() {
  return fs::temp_directory_path() / ("ubtau_workers_" + std::to_string(getpid()));
}

// Removes the project folder and its run folders when a test ends
struct RemoveProject {
  ~RemoveProject() { fs::remove_all(projectFolder()); }
};

// A project folder holding the small template of tests/cases/templates and the decks
std::string smallProject() {
  auto root = projectFolder();
  fs::create_directories(root / "cells");
  fs::copy_file(fs::path(UBTAU_SOURCE_DIR) / "tests/cases/templates/sg13g2_dfrbp_1.lib",
                root / "cells/sg13g2_dfrbp_1.lib", fs::copy_options::overwrite_existing);
  fs::copy(fs::path(UBTAU_SOURCE_DIR) / "decks", root / "decks",
           fs::copy_options::recursive | fs::copy_options::overwrite_existing);
  return root.string();
}

// Searches that stop at a 250 ps bracket (two or three halvings) and a
// 4-point stage grid with no refinement keep a run of the template near 30
// CPU seconds. The 2 x 2 constraint tables and three
// pulse slews make every search after a table's first wait for the points it
// reads. The order of the jobs is what is checked here, not the values.
charact::CharacterizeOptions smallOptions(int workers, const std::string& folder) {
  charact::CharacterizeOptions options;
  options.cell = "sg13g2_dfrbp_1";
  options.corner = "tt";
  options.projectRoot = smallProject();
  options.runFolder = options.projectRoot + "/" + folder;
  options.searchResolution = 250e-12;
  options.stageGrid.firstPoints = 4;
  options.stageGrid.gridLimit = 1;
  options.workers = workers;
  return options;
}

struct Written {
  std::string library, stageFile, progress;
  std::vector<charact::CheckCost> costs;
};

Written characterize(const charact::CharacterizeOptions& options) {
  std::ostringstream progress, library, stageFile;
  charact::Characterizer characterizer(options, progress);
  liberty::writeLiberty(library, characterizer.run());
  stage::writeStageFile(stageFile, characterizer.stageFile(), "characterize_workers_test");
  for (const auto& cost : characterizer.costs())
    std::cout << options.workers << " workers, " << cost.kind << ": " << cost.transients << " transients, "
              << cost.cpuSeconds << " CPU s\n";
  return {library.str(), stageFile.str(), progress.str(), characterizer.costs()};
}

// The progress past its first line, which names the run folders
std::string pastFirstLine(const std::string& text) {
  return text.substr(text.find('\n') + 1);
}

std::string program(const std::string& name) {
  return std::string(UBTAU_SOURCE_DIR) + "/tests/scripts/" + name;
}

}  // namespace

TEST(Workers, OneAndThreeWriteTheSameBytes) {
  RemoveProject removeProject;
  auto one = characterize(smallOptions(1, "one"));
  auto three = characterize(smallOptions(3, "three"));
  EXPECT_EQ(one.library, three.library);
  EXPECT_EQ(one.stageFile, three.stageFile);
  EXPECT_EQ(pastFirstLine(one.progress), pastFirstLine(three.progress));
  EXPECT_NE(one.library.find("rise_constraint"), std::string::npos);

  ASSERT_EQ(one.costs.size(), three.costs.size());
  for (size_t k = 0; k < one.costs.size(); ++k) {
    EXPECT_EQ(one.costs[k].kind, three.costs[k].kind);
    EXPECT_EQ(one.costs[k].transients, three.costs[k].transients) << one.costs[k].kind;
    EXPECT_GT(one.costs[k].cpuSeconds, 0) << one.costs[k].kind;
  }
  std::vector<std::string> kinds;
  for (const auto& cost : one.costs)
    kinds.push_back(cost.kind);
  EXPECT_EQ(kinds, (std::vector<std::string>{"output stage", "clock to output", "asynchronous to output",
                                              "data constraint", "asynchronous constraint", "pulse width",
                                              "input pin", "leakage"}));
}

// The stage runs come first, 16 transients on the 4-point grid, so the 18th
// run is the second point of the clock-to-output grid.
TEST(Workers, DeadSessionFailsTheCellWithDeckAndPoint) {
  RemoveProject removeProject;
  auto options = smallOptions(1, "dead");
  options.ngspice = program("ngspice_until");
  setenv("UBTAU_NGSPICE_RUNS", "18", 1);
  std::ostringstream progress;
  charact::Characterizer characterizer(options, progress);
  try {
    characterizer.run();
    ADD_FAILURE() << "a dead session passed";
  } catch (const spice::SimulationError& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("/w0/ff_clock_to_output.sp at slew 1.86e-11 s, load 3.8e-15 F"), std::string::npos)
        << message;
    EXPECT_NE(message.find("ended before"), std::string::npos) << message;
  }
  unsetenv("UBTAU_NGSPICE_RUNS");
}

namespace {

// A pool whose sessions only answer the end marker of each command list
charact::CharacterizeOptions echoOptions(int workers, const std::string& folder) {
  auto options = smallOptions(workers, folder);
  options.ngspice = program("ngspice_echo");
  return options;
}

}  // namespace

// Job 0 finishes last, after jobs 1 to 5 on the other workers; its results
// and every done call still come in job order.
TEST(WorkerPool, DoneComesInJobOrder) {
  RemoveProject removeProject;
  auto options = echoOptions(3, "order");
  charact::CellContext cell(options);
  charact::WorkerPool pool(cell, 3);
  std::promise<void> laterDone;
  auto later = laterDone.get_future();
  std::atomic<int> finishedLater{0};
  std::vector<int> slots(12, -1), done;
  std::vector<charact::Job> jobs;
  for (int k = 0; k < 12; ++k)
    jobs.push_back({"kind", [&, k](charact::Worker&) {
                      if (k == 0 && later.wait_for(std::chrono::seconds(60)) != std::future_status::ready)
                        throw std::runtime_error("jobs 1 to 5 did not run beside job 0");
                      slots[k] = k;
                      if (k >= 1 && k <= 5 && ++finishedLater == 5)
                        laterDone.set_value();
                    },
                    [&, k] { done.push_back(k); }});
  pool.run(jobs);
  for (int k = 0; k < 12; ++k)
    EXPECT_EQ(slots[k], k);
  EXPECT_EQ(done, (std::vector<int>{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11}));
}

// Two jobs fail, in either order of time; the lower index is thrown and no
// job starts after the failures
TEST(WorkerPool, FirstFailureByIndexIsThrown) {
  RemoveProject removeProject;
  for (bool lowFailsFirst : {true, false}) {
    auto options = echoOptions(2, lowFailsFirst ? "failure-low" : "failure-high");
    charact::CellContext cell(options);
    charact::WorkerPool pool(cell, 2);
    std::promise<void> firstFailed, bothRunning;
    auto first = firstFailed.get_future();
    std::shared_future<void> both = bothRunning.get_future().share();
    std::atomic<int> started{0}, failing{0};
    std::vector<charact::Job> jobs;
    for (int k = 0; k < 10; ++k)
      jobs.push_back({"kind", [&, k](charact::Worker&) {
                        ++started;
                        if (k > 1)
                          return;
                        if (++failing == 2)
                          bothRunning.set_value();
                        if (both.wait_for(std::chrono::seconds(60)) != std::future_status::ready)
                          throw std::runtime_error("jobs 0 and 1 did not run side by side");
                        bool mine = (k == 0) == lowFailsFirst;
                        if (!mine && first.wait_for(std::chrono::seconds(60)) != std::future_status::ready)
                          throw std::runtime_error("the other job did not fail");
                        if (mine)
                          firstFailed.set_value();
                        throw std::runtime_error("job " + std::to_string(k));
                      },
                      nullptr});
    try {
      pool.run(jobs);
      ADD_FAILURE() << "two failed jobs passed";
    } catch (const std::runtime_error& error) {
      EXPECT_STREQ(error.what(), "job 0") << lowFailsFirst;
    }
    EXPECT_EQ(started.load(), 2) << lowFailsFirst;
  }
}

TEST(WorkerPool, CostsGoToTheirKind) {
  RemoveProject removeProject;
  auto options = echoOptions(2, "costs");
  charact::CellContext cell(options);
  charact::WorkerPool pool(cell, 2);
  auto transients = [](int count) {
    return [count](charact::Worker& worker) {
      for (int k = 0; k < count; ++k)
        worker.session().run({"run"});
    };
  };
  pool.run({{"pulse width", transients(2), nullptr},
            {"leakage", transients(1), nullptr},
            {"pulse width", transients(3), nullptr}});
  ASSERT_EQ(pool.costs().size(), 2u);
  EXPECT_EQ(pool.costs()[0].kind, "pulse width");
  EXPECT_EQ(pool.costs()[0].transients, 5);
  EXPECT_EQ(pool.costs()[1].kind, "leakage");
  EXPECT_EQ(pool.costs()[1].transients, 1);
  EXPECT_EQ(pool.transients(), 6);
  EXPECT_THROW(charact::WorkerPool(cell, 0), std::invalid_argument);
}

// Job 1 reads job 0's result, job 2 reads nothing. Job 0 holds until job 2
// has run, so the second worker must pass over job 1 and take job 2, and job
// 1 starts only once job 0 has finished.
TEST(WorkerPool, JobWaitsForTheJobsItReads) {
  RemoveProject removeProject;
  auto options = echoOptions(2, "after");
  charact::CellContext cell(options);
  charact::WorkerPool pool(cell, 2);
  std::promise<void> freeJobRan;
  auto freeJob = freeJobRan.get_future();
  std::atomic<bool> firstFinished{false};
  int read = -1;
  std::vector<charact::Job> jobs(3);
  jobs[0] = {"kind", [&](charact::Worker&) {
               if (freeJob.wait_for(std::chrono::seconds(60)) != std::future_status::ready)
                 throw std::runtime_error("job 2 did not run beside job 0");
               firstFinished = true;
             },
             nullptr};
  jobs[1] = {"kind", [&](charact::Worker&) { read = firstFinished ? 1 : 0; }, nullptr, {0}};
  jobs[2] = {"kind", [&](charact::Worker&) { freeJobRan.set_value(); }, nullptr};
  pool.run(jobs);
  EXPECT_EQ(read, 1);

  // a job may only wait for one before it in the list
  jobs[1].after = {2};
  EXPECT_THROW(pool.run(jobs), std::logic_error);
  jobs[1].after = {1};
  EXPECT_THROW(pool.run(jobs), std::logic_error);
}

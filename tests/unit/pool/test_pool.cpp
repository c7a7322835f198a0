#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include "pool/pool.hpp"

using namespace sm::pool;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(SM_SOURCE_DIR) / "tests" / "cases" / "pool";

struct TemporaryFolder {
  TemporaryFolder() {
    std::string pattern = (fs::temp_directory_path() / "sm-pool-XXXXXX").string();
    REQUIRE(mkdtemp(pattern.data()) != nullptr);
    path = pattern;
  }
  ~TemporaryFolder() {
    std::error_code error;
    fs::remove_all(path, error);
  }
  fs::path path;
};

// sets a variable for one test and puts the old value back
struct ScopedVariable {
  ScopedVariable(const char *name, const char *value) : name(name) {
    const char *old = std::getenv(name);
    if (old) previous = old;
    had = old != nullptr;
    if (value) setenv(name, value, 1);
    else unsetenv(name);
  }
  ~ScopedVariable() {
    if (had) setenv(name.c_str(), previous.c_str(), 1);
    else unsetenv(name.c_str());
  }
  std::string name;
  std::string previous;
  bool had = false;
};

std::string read(const fs::path &path) {
  std::ifstream file(path, std::ios::binary);
  REQUIRE(file);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

void write(const fs::path &path, const std::string &text) {
  std::ofstream file(path, std::ios::binary);
  REQUIRE(file);
  file << text;
}

void write_script(const fs::path &path, const std::string &text) {
  write(path, text);
  fs::permissions(path, fs::perms::owner_all, fs::perm_options::add);
}

std::string replace(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  REQUIRE(at != std::string::npos);
  return text.replace(at, from.size(), to);
}

Job job(const std::string &name, const std::string &deck_file, double cost = 1.0) {
  Job result;
  result.name = name;
  result.deck = read(cases / deck_file);
  result.expect.points = 2;
  result.expect.keys = {"delay", "slew"};
  result.expect.positive_keys = {"slew"};
  result.cost = cost;
  return result;
}

Options options_in(const TemporaryFolder &folder, int jobs = 2) {
  Options options;
  options.jobs = jobs;
  options.run_root = (folder.path / "run").string();
  options.cache_dir = (folder.path / "cache").string();
  options.use_jobserver = false;
  options.spiceinit = (cases / "spiceinit").string();
  return options;
}

size_t cache_entries(const Options &options) {
  if (!fs::exists(options.cache_dir)) return 0;
  return std::distance(fs::directory_iterator(options.cache_dir), fs::directory_iterator());
}

std::string real_ngspice() {
  std::istringstream folders(std::getenv("PATH") ? std::getenv("PATH") : "");
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    auto path = fs::path(folder) / "ngspice";
    if (!folder.empty() && access(path.c_str(), X_OK) == 0) return path.string();
  }
  FAIL("ngspice is not on PATH");
  return "";
}

std::vector<std::string> lines_of(const fs::path &path) {
  std::vector<std::string> lines;
  std::istringstream text(read(path));
  std::string line;
  while (std::getline(text, line))
    if (!line.empty()) lines.push_back(line);
  return lines;
}

// most launcher runs open at one time, from the start and stop lines of every run folder
struct Overlap {
  int most = 0;
  int runs = 0;
  std::vector<std::string> threads;
};

Overlap overlap_of(const fs::path &run_root) {
  std::vector<std::pair<long long, int>> events;
  Overlap overlap;
  for (const auto &entry : fs::directory_iterator(run_root)) {
    auto times = entry.path() / "launcher.times";
    if (!fs::exists(times)) continue;
    for (const auto &line : lines_of(times)) {
      std::istringstream words(line);
      std::string kind;
      long long moment = 0;
      words >> kind >> moment;
      if (kind == "start") {
        std::string threads;
        words >> threads;
        overlap.threads.push_back(threads);
        ++overlap.runs;
        events.push_back({moment, +1});
      } else {
        events.push_back({moment, -1});
      }
    }
  }

  // a stop at the same instant as a start counts first
  std::sort(events.begin(), events.end());
  int open = 0;
  for (const auto &[moment, change] : events) {
    open += change;
    overlap.most = std::max(overlap.most, open);
  }
  return overlap;
}

std::vector<Job> distinct_rc_jobs(int count) {
  std::vector<Job> jobs;
  for (int i = 0; i < count; ++i) {
    auto one = job("rc" + std::to_string(i), "rc.sp");
    one.deck += "* copy " + std::to_string(i) + "\n";
    jobs.push_back(one);
  }
  return jobs;
}

int tokens_in(int descriptor) {
  int flags = fcntl(descriptor, F_GETFL);
  fcntl(descriptor, F_SETFL, flags | O_NONBLOCK);
  int count = 0;
  char token = 0;
  while (::read(descriptor, &token, 1) == 1) ++count;
  return count;
}

void expect_failure(const std::string &deck_file, const std::string &reason) {
  TemporaryFolder folder;
  auto options = options_in(folder);
  try {
    run({job("broken", deck_file)}, options);
    FAIL("the job did not fail");
  } catch (const JobFailed &failure) {
    CHECK(failure.deck == "broken");
    CHECK_THAT(failure.why, ContainsSubstring(reason));
    CHECK_THAT(std::string(failure.what()), ContainsSubstring("broken"));
  }
  CHECK(cache_entries(options) == 0);
  CHECK(fs::exists(folder.path / "run" / "w0" / "broken.log"));
  CHECK(fs::exists(folder.path / "run" / "w0" / "broken.sp"));
}

}  // namespace

TEST_CASE("a deck run twice hits the cache the second time") {
  TemporaryFolder folder;
  auto options = options_in(folder);

  auto first = run({job("rc", "rc.sp")}, options);
  REQUIRE(first.size() == 1);
  CHECK_FALSE(first[0].cached);
  CHECK(first[0].ngspice_cpu_seconds > 0.0);
  CHECK(first[0].points[0].at("delay") > 6e-12);
  CHECK(first[0].points[0].at("delay") < 8e-12);
  CHECK(cache_entries(options) == 1);

  auto second = run({job("rc", "rc.sp")}, options);
  CHECK(second[0].cached);
  CHECK(second[0].ngspice_cpu_seconds == 0.0);
  CHECK(second[0].points == first[0].points);
}

TEST_CASE("every run folder holds the ngspice init file when its deck runs") {
  TemporaryFolder folder;
  auto options = options_in(folder, 1);
  run({job("rc", "rc.sp")}, options);
  CHECK(read(folder.path / "run" / "w0" / ".spiceinit") == read(cases / "spiceinit"));
}

TEST_CASE("a job whose ngspice init file is missing fails naming the file") {
  TemporaryFolder folder;
  auto options = options_in(folder, 1);
  options.spiceinit = (folder.path / "kit" / "spinit").string();
  try {
    run({job("rc", "rc.sp")}, options);
    FAIL("the job ran without the init file");
  } catch (const JobFailed &failure) {
    CHECK(failure.deck == "rc");
    CHECK_THAT(failure.why, ContainsSubstring((folder.path / "kit" / "spinit").string()));
  }
  CHECK_FALSE(fs::exists(folder.path / "run" / "w0" / ".spiceinit"));
  CHECK(cache_entries(options) == 0);
}

TEST_CASE("a job with no ngspice init file given fails") {
  TemporaryFolder folder;
  auto options = options_in(folder, 1);
  options.spiceinit.clear();
  CHECK_THROWS_WITH(run({job("rc", "rc.sp")}, options), ContainsSubstring("no ngspice init file"));
}

TEST_CASE("a deck that does not converge fails") {
  expect_failure("no_convergence.sp", "ngspice did not converge");
}

TEST_CASE("a deck with a singular matrix fails although ngspice exits with 0") {
  expect_failure("floating.sp", "singular matrix");
}

TEST_CASE("a deck whose measure fails fails") {
  expect_failure("failed_measure.sp", "point 1 key delay: empty value");
}

TEST_CASE("a deck that prints nan fails") {
  expect_failure("nan.sp", "point 1 key delay: value -NAN");
}

TEST_CASE("a deck that prints no points fails") {
  expect_failure("silent.sp", "point 0 missing");
}

TEST_CASE("after a failure the remaining jobs are not started") {
  TemporaryFolder folder;
  auto options = options_in(folder, 1);
  options.launcher = {"sh", (cases / "launcher.sh").string()};
  std::vector<Job> jobs = {job("first", "rc.sp", 1.0), job("broken", "silent.sp", 5.0),
                           job("last", "rc.sp", 1.0)};

  CHECK_THROWS_AS(run(jobs, options), JobFailed);
  auto ran = lines_of(folder.path / "run" / "w0" / "launcher.ran");
  REQUIRE(ran.size() == 1);
  CHECK_THAT(ran[0], ContainsSubstring("-b broken.sp"));
  CHECK(cache_entries(options) == 0);
}

TEST_CASE("jobs start longest first through the launcher and return in input order") {
  TemporaryFolder folder;
  auto options = options_in(folder, 1);
  options.launcher = {"sh", (cases / "launcher.sh").string()};
  auto jobs = distinct_rc_jobs(3);
  jobs[0].cost = 1.0;
  jobs[1].cost = 3.0;
  jobs[2].cost = 2.0;

  auto results = run(jobs, options);
  REQUIRE(results.size() == 3);
  CHECK(results[0].name == "rc0");
  CHECK(results[1].name == "rc1");
  CHECK(results[2].name == "rc2");

  auto ran = lines_of(folder.path / "run" / "w0" / "launcher.ran");
  REQUIRE(ran.size() == 3);
  CHECK_THAT(ran[0], ContainsSubstring("ngspice -b rc1.sp"));
  CHECK_THAT(ran[1], ContainsSubstring("ngspice -b rc2.sp"));
  CHECK_THAT(ran[2], ContainsSubstring("ngspice -b rc0.sp"));
}

TEST_CASE("an edited model file changes the key and misses") {
  TemporaryFolder folder;
  auto options = options_in(folder);
  auto model = folder.path / "diode.mod";
  fs::copy_file(cases / "diode.mod", model);
  auto diode = job("diode", "diode.sp");
  diode.deck = replace(diode.deck, "@MODEL@", model.string());
  auto version = ngspice_version("ngspice");

  auto key_before = cache_key(diode.deck, version, {});
  auto first = run({diode}, options);
  CHECK_FALSE(first[0].cached);
  CHECK(run({diode}, options)[0].cached);

  write(model, replace(read(model), "n=1.05", "n=1.5"));
  CHECK(cache_key(diode.deck, version, {}) != key_before);
  auto edited = run({diode}, options);
  CHECK_FALSE(edited[0].cached);
  CHECK(cache_entries(options) == 2);
}

TEST_CASE("a changed ngspice version misses") {
  TemporaryFolder folder;
  auto options = options_in(folder);
  auto fake = folder.path / "ngspice";
  write_script(fake, "#!/bin/sh\n"
                     "if [ \"$1\" = -v ]; then\n"
                     "  echo '******'\n"
                     "  echo '** ngspice-99 : Circuit level simulation program'\n"
                     "  echo '******'\n"
                     "  exit 0\n"
                     "fi\n"
                     "exec '" + real_ngspice() + "' \"$@\"\n");

  CHECK_FALSE(run({job("rc", "rc.sp")}, options)[0].cached);
  CHECK(run({job("rc", "rc.sp")}, options)[0].cached);

  CHECK_THAT(ngspice_version(fake.string()), ContainsSubstring("ngspice-99"));
  CHECK(ngspice_version(fake.string()) != ngspice_version("ngspice"));
  options.ngspice = fake.string();
  auto changed = run({job("rc", "rc.sp")}, options);
  CHECK_FALSE(changed[0].cached);
  CHECK(cache_entries(options) == 2);
}

TEST_CASE("a version output without a version line fails") {
  TemporaryFolder folder;
  auto options = options_in(folder);
  auto fake = folder.path / "ngspice";
  write_script(fake, "#!/bin/sh\n"
                     "echo '******'\n"
                     "echo '** Circuit level simulation program'\n"
                     "echo '** Copyright 2001-2025, The ngspice team.'\n"
                     "echo '******'\n");

  CHECK_THROWS_WITH(ngspice_version(fake.string()), ContainsSubstring("no ngspice version line"));
  options.ngspice = fake.string();
  CHECK_THROWS(run({job("rc", "rc.sp")}, options));
  CHECK(cache_entries(options) == 0);
}

TEST_CASE("the real ngspice prints a version line") {
  auto version = ngspice_version("ngspice");
  CHECK_THAT(version, ContainsSubstring("ngspice-45"));
  CHECK(std::count(version.begin(), version.end(), '\n') > 1);
}

TEST_CASE("a deck whose include is missing fails naming the file") {
  TemporaryFolder folder;
  auto options = options_in(folder);
  auto missing = folder.path / "absent.mod";
  auto diode = job("diode", "diode.sp");
  diode.deck = replace(diode.deck, "@MODEL@", missing.string());

  CHECK_THROWS_WITH(cache_key(diode.deck, "v", {}), ContainsSubstring(missing.string()));
  try {
    run({diode}, options);
    FAIL("the job did not fail");
  } catch (const JobFailed &failure) {
    CHECK(failure.deck == "diode");
    CHECK_THAT(failure.why, ContainsSubstring("included file missing: " + missing.string()));
  }
  CHECK(cache_entries(options) == 0);
}

TEST_CASE("the key follows include and lib lines recursively") {
  TemporaryFolder folder;
  auto models = folder.path / "models";
  fs::create_directories(models / "corners");
  write(models / "top.lib", "* corners\n"
                            ".LIB typical\n"
                            ".Include 'corners/typical.mod'\n"
                            ".endl typical\n"
                            ".lib fast\n"
                            ".inc \"corners/fast.mod\"\n"
                            ".endl fast\n");
  write(models / "corners" / "typical.mod", ".model dload d is=1e-14\n.include ../shared.mod\n");
  write(models / "corners" / "fast.mod", ".model dload d is=2e-14\n");
  write(models / "shared.mod", ".model rload r rsh=1\n");
  std::string deck = "title\n.lib \"" + (models / "top.lib").string() + "\" TYPICAL\n.end\n";

  auto before = cache_key(deck, "v", {});
  CHECK(cache_key(deck, "v", {}) == before);

  SECTION("a file of another section does not count") {
    write(models / "corners" / "fast.mod", ".model dload d is=3e-14\n");
    CHECK(cache_key(deck, "v", {}) == before);
  }
  SECTION("a nested relative include counts") {
    write(models / "shared.mod", ".model rload r rsh=2\n");
    CHECK(cache_key(deck, "v", {}) != before);
  }
  SECTION("a missing nested file is named") {
    fs::remove(models / "shared.mod");
    CHECK_THROWS_WITH(cache_key(deck, "v", {}), ContainsSubstring("shared.mod"));
  }
  SECTION("a missing section is named") {
    auto other = replace(deck, "TYPICAL", "slow");
    CHECK_THROWS_WITH(cache_key(other, "v", {}), ContainsSubstring("section slow"));
  }
  SECTION("a relative include of the deck resolves from its folder") {
    std::string relative = "title\n.include models/shared.mod\n.end\n";
    auto key = cache_key(relative, "v", {}, folder.path.string());
    write(models / "shared.mod", ".model rload r rsh=3\n");
    CHECK(cache_key(relative, "v", {}, folder.path.string()) != key);
    CHECK_THROWS(cache_key(relative, "v", {}, (folder.path / "models").string()));
  }
  SECTION("version and init files count") {
    CHECK(cache_key(deck, "w", {}) != before);
    write(folder.path / "spinit", "set ngbehavior=hs\n");
    auto with_init = cache_key(deck, "v", {(folder.path / "spinit").string()});
    CHECK(with_init != before);
    write(folder.path / "spinit", "set ngbehavior=ps\n");
    CHECK(cache_key(deck, "v", {(folder.path / "spinit").string()}) != with_init);
  }
}

TEST_CASE("init files are the ones ngspice reads") {
  TemporaryFolder folder;
  auto run_folder = folder.path / "run";
  auto home = folder.path / "home";
  fs::create_directories(run_folder);
  fs::create_directories(home);
  ScopedVariable home_variable("HOME", home.c_str());

  SECTION("spinit beside the binary's prefix") {
    ScopedVariable scripts("SPICE_SCRIPTS", nullptr);
    auto spinit = fs::path(real_ngspice()).parent_path().parent_path() / "share" / "ngspice" /
                  "scripts" / "spinit";
    REQUIRE(fs::exists(spinit));
    auto files = init_files("ngspice", run_folder.string());
    REQUIRE(files.size() == 1);
    CHECK(fs::equivalent(files[0], spinit));
  }
  SECTION("spinit from SPICE_SCRIPTS and both .spiceinit files") {
    fs::create_directories(folder.path / "scripts");
    write(folder.path / "scripts" / "spinit", "* spinit\n");
    write(home / ".spiceinit", "* home\n");
    write(run_folder / ".spiceinit", "* run\n");
    ScopedVariable scripts("SPICE_SCRIPTS", (folder.path / "scripts").c_str());
    auto files = init_files("ngspice", run_folder.string());
    REQUIRE(files.size() == 3);
    CHECK(files[0] == (folder.path / "scripts" / "spinit").string());
    CHECK(files[1] == (home / ".spiceinit").string());
    CHECK(files[2] == (run_folder / ".spiceinit").string());
  }
}

TEST_CASE("a corrupt cache entry fails") {
  TemporaryFolder folder;
  auto options = options_in(folder);
  run({job("rc", "rc.sp")}, options);
  REQUIRE(cache_entries(options) == 1);
  auto entry = fs::directory_iterator(options.cache_dir)->path();
  write(entry, "SM point=0 delay=1e-11 slew=\n");
  CHECK_THROWS_WITH(run({job("rc", "rc.sp")}, options), ContainsSubstring("corrupt cache entry"));
}

TEST_CASE("outside make the jobs option bounds the workers and each child gets one thread") {
  TemporaryFolder folder;
  auto options = options_in(folder, 2);
  options.launcher = {"sh", (cases / "timed_launcher.sh").string()};
  ScopedVariable threads("OMP_NUM_THREADS", "4");

  auto results = run(distinct_rc_jobs(5), options);
  CHECK(results.size() == 5);
  auto overlap = overlap_of(folder.path / "run");
  CHECK(overlap.runs == 5);
  CHECK(overlap.most == 2);
  for (const auto &value : overlap.threads) CHECK(value == "1");
}

TEST_CASE("under a make fifo jobserver no more than the slots run and every token comes back") {
  TemporaryFolder folder;
  auto fifo = folder.path / "jobserver";
  REQUIRE(mkfifo(fifo.c_str(), 0600) == 0);
  int descriptor = open(fifo.c_str(), O_RDWR | O_NONBLOCK);
  REQUIRE(descriptor >= 0);
  const int slots = 3;
  for (int i = 0; i < slots - 1; ++i) REQUIRE(::write(descriptor, "+", 1) == 1);
  ScopedVariable makeflags("MAKEFLAGS", (" -j3 --jobserver-auth=fifo:" + fifo.string()).c_str());

  auto options = options_in(folder, 8);
  options.use_jobserver = true;
  options.launcher = {"sh", (cases / "timed_launcher.sh").string()};

  SECTION("all jobs pass") {
    auto results = run(distinct_rc_jobs(8), options);
    CHECK(results.size() == 8);
    auto overlap = overlap_of(folder.path / "run");
    CHECK(overlap.runs == 8);
    CHECK(overlap.most <= slots);
    CHECK(overlap.most >= 2);
  }
  SECTION("a job fails") {
    auto jobs = distinct_rc_jobs(6);
    jobs.push_back(job("broken", "silent.sp", 0.5));
    CHECK_THROWS_AS(run(jobs, options), JobFailed);
    CHECK(overlap_of(folder.path / "run").most <= slots);
  }
  CHECK(tokens_in(descriptor) == slots - 1);
  close(descriptor);
}

TEST_CASE("under a make pipe jobserver the inherited descriptors give the slots") {
  TemporaryFolder folder;
  int channel[2];
  REQUIRE(pipe(channel) == 0);
  REQUIRE(::write(channel[1], "+", 1) == 1);
  auto flags = "-j2 --jobserver-auth=" + std::to_string(channel[0]) + "," +
               std::to_string(channel[1]);
  ScopedVariable makeflags("MAKEFLAGS", flags.c_str());

  auto options = options_in(folder, 8);
  options.use_jobserver = true;
  options.launcher = {"sh", (cases / "timed_launcher.sh").string()};
  run(distinct_rc_jobs(4), options);

  auto overlap = overlap_of(folder.path / "run");
  CHECK(overlap.runs == 4);
  CHECK(overlap.most == 2);
  CHECK(tokens_in(channel[0]) == 1);
  close(channel[0]);
  close(channel[1]);
}

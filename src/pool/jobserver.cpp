#include "pool/jobserver.hpp"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <fcntl.h>
#include <poll.h>
#include <unistd.h>

namespace sm::pool {

namespace {

void warn(const std::string &text) {
  std::fprintf(stderr, "smchar: warning: %s\n", text.c_str());
}

}  // namespace

Jobserver::Jobserver(int read_fd, int write_fd, bool own_write)
    : read_fd_(read_fd), write_fd_(write_fd), own_write_(own_write) {}

Jobserver::~Jobserver() {
  if (read_fd_ >= 0) close(read_fd_);
  if (own_write_ && write_fd_ >= 0 && write_fd_ != read_fd_) close(write_fd_);
}

std::unique_ptr<Jobserver> Jobserver::from_makeflags(const std::string &makeflags) {
  // make honours the last jobserver option it finds
  std::string auth;
  std::istringstream words(makeflags);
  std::string word;
  while (words >> word)
    for (const char *prefix : {"--jobserver-auth=", "--jobserver-fds="})
      if (word.rfind(prefix, 0) == 0) auth = word.substr(std::strlen(prefix));
  if (auth.empty()) return nullptr;

  // named fifo of make 4.4
  if (auth.rfind("fifo:", 0) == 0) {
    auto path = auth.substr(5);
    int fd = open(path.c_str(), O_RDWR | O_NONBLOCK | O_CLOEXEC);
    if (fd < 0) {
      warn("jobserver fifo " + path + " cannot be opened (" + std::strerror(errno) +
           "), running one job at a time");
      return nullptr;
    }
    return std::unique_ptr<Jobserver>(new Jobserver(fd, fd, true));
  }

  // inherited pipe descriptors R,W
  int read_fd = -1;
  int write_fd = -1;
  char comma = 0;
  std::istringstream pair(auth);
  if (!(pair >> read_fd >> comma >> write_fd) || comma != ',' || read_fd < 0 || write_fd < 0 ||
      fcntl(read_fd, F_GETFD) < 0 || fcntl(write_fd, F_GETFD) < 0) {
    warn("jobserver " + auth + " is not open in this process (mark the make rule with +), "
         "running one job at a time");
    return nullptr;
  }

  // a private open of the read end lets it be non-blocking without changing make's own
  std::string own = "/proc/self/fd/" + std::to_string(read_fd);
  int reopened = open(own.c_str(), O_RDONLY | O_NONBLOCK | O_CLOEXEC);
  if (reopened < 0) {
    warn("jobserver pipe " + auth + " cannot be reopened (" + std::strerror(errno) +
         "), running one job at a time");
    return nullptr;
  }
  return std::unique_ptr<Jobserver>(new Jobserver(reopened, write_fd, false));
}

bool Jobserver::try_take(char &token) {
  while (true) {
    ssize_t count = read(read_fd_, &token, 1);
    if (count == 1) return true;
    if (count < 0 && errno == EINTR) continue;
    if (count < 0 && (errno == EAGAIN || errno == EWOULDBLOCK)) return false;
    if (count == 0) return false;
    throw std::runtime_error(std::string("jobserver read failed: ") + std::strerror(errno));
  }
}

void Jobserver::give(char token) {
  while (true) {
    ssize_t count = write(write_fd_, &token, 1);
    if (count == 1) return;
    if (count < 0 && errno == EINTR) continue;
    if (count < 0 && (errno == EAGAIN || errno == EWOULDBLOCK)) {
      pollfd entry{write_fd_, POLLOUT, 0};
      poll(&entry, 1, -1);
      continue;
    }
    // a lost token would shrink make's parallelism for the rest of the build
    warn(std::string("jobserver token could not be returned: ") + std::strerror(errno));
    return;
  }
}

}  // namespace sm::pool

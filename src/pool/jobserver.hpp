#pragma once

#include <memory>
#include <string>

namespace sm::pool {

// a client of GNU make's jobserver: every slot past the implicit one costs a token byte
class Jobserver {
 public:
  // null when MAKEFLAGS names no jobserver, or names one this process cannot reach
  static std::unique_ptr<Jobserver> from_makeflags(const std::string &makeflags);
  ~Jobserver();
  Jobserver(const Jobserver &) = delete;
  Jobserver &operator=(const Jobserver &) = delete;

  int poll_descriptor() const { return read_fd_; }
  bool try_take(char &token);  // never blocks
  void give(char token);

 private:
  Jobserver(int read_fd, int write_fd, bool own_write);
  int read_fd_;
  int write_fd_;
  bool own_write_;
};

}  // namespace sm::pool

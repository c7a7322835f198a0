// the plan's stage on a general RC tree: Illinois Ceff, table-fitted current source, modal tree run
#include <Eigen/Dense>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>
#include <functional>
#include <array>
using namespace std;
struct Table { vector<double> i1, i2; vector<vector<double>> v; };
map<string, Table> load_tables(const string& f) {
  map<string, Table> m; ifstream in(f); if (!in) { fprintf(stderr, "no table file %s\n", f.c_str()); exit(2); }
  string name; int n1, n2;
  while (in >> name >> n1 >> n2) { Table t; t.i1.resize(n1); t.i2.resize(n2); for (auto& x : t.i1) in >> x; for (auto& x : t.i2) in >> x;
    t.v.assign(n1, vector<double>(n2)); for (auto& r : t.v) for (auto& x : r) in >> x; m[name] = t; }
  return m;
}
int seg(const vector<double>& ax, double x) { int j = 0; while (j + 2 < (int)ax.size() && x >= ax[j + 1]) ++j; return j; }
double value(const Table& t, double s, double c) {
  int i = seg(t.i1, s), j = seg(t.i2, c);
  double ts = (s - t.i1[i]) / (t.i1[i + 1] - t.i1[i]), tl = (c - t.i2[j]) / (t.i2[j + 1] - t.i2[j]);
  auto row = [&](int r) { return t.v[r][j] + tl * (t.v[r][j + 1] - t.v[r][j]); };
  return row(i) + ts * (row(i + 1) - row(i));
}
double shape_of(double vk, double v) { if (v <= vk) return 1.0; if (v >= 1) return 0.0; double y = (1 - v) / (1 - vk); return 2 * y - y * y; }
double A_of(double vk, double v) { if (v <= vk) return v; double y = (1 - v) / (1 - vk); auto f = [](double y) { return 0.5 * log(y / (2 - y)); };
  return vk + (1 - vk) * (f(1.0) - f(y)); }
struct Driver { double imax, vk, t0, ton;
  double on(double t) const { if (t <= t0) return 0; if (ton <= 0 || t >= t0 + ton) return 1; return (t - t0) / ton; }
  double cur(double t, double v) const { return imax * shape_of(vk, v) * on(t); } };
struct Cross { double t20 = NAN, t50 = NAN, t80 = NAN; };
Cross lumped(const Driver& d, double c, double h) {
  double v = 0, t = d.t0; Cross r; long steps = 0;
  while (v < 0.8 + 1e-12 && steps++ < 20000000) {
    double k1 = d.cur(t, v) / c, k2 = d.cur(t + h, v + h * k1) / c; double vn = v + h * (k1 + k2) / 2;
    auto hit = [&](double lev, double& out) { if (std::isnan(out) && v < lev && vn >= lev) out = t + h * (lev - v) / (vn - v); };
    hit(0.2, r.t20); hit(0.5, r.t50); hit(0.8, r.t80); v = vn; t += h;
  }
  return r;
}
struct Net { vector<double> cap; vector<tuple<int, int, double>> res; vector<pair<string, int>> outs; };
// modal run; h fixed; returns crossings for node 0 and every out
vector<Cross> tree_sim(const Driver& d, const Net& net, double h, long maxsteps) {
  int n = net.cap.size(); Eigen::MatrixXd g = Eigen::MatrixXd::Zero(n, n);
  for (auto [a, b, r] : net.res) { double y = 1 / r; g(a, a) += y; g(b, b) += y; g(a, b) -= y; g(b, a) -= y; }
  Eigen::VectorXd s(n); for (int k = 0; k < n; ++k) s(k) = 1 / sqrt(net.cap[k]);
  Eigen::MatrixXd m = s.asDiagonal() * g * s.asDiagonal(); Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> es(m);
  Eigen::VectorXd lam = es.eigenvalues(); Eigen::MatrixXd q = es.eigenvectors();
  Eigen::VectorXd b = q.transpose().col(0) * s(0);
  vector<int> nodes{0}; for (auto& o : net.outs) nodes.push_back(o.second);
  vector<Eigen::VectorXd> outv; for (int k : nodes) outv.push_back((q.row(k) * s(k)).transpose());
  Eigen::VectorXd decay(n), gain(n); for (int k = 0; k < n; ++k) { double l = max(lam(k), 0.0); decay(k) = exp(-l * h); gain(k) = l * h < 1e-12 ? h : (1 - decay(k)) / l; }
  Eigen::VectorXd x = Eigen::VectorXd::Zero(n); double t = d.t0; vector<double> vold(nodes.size(), 0.0); vector<Cross> cr(nodes.size());
  Eigen::VectorXd bg = b.cwiseProduct(gain); double beta = outv[0].dot(bg);
  for (long step = 0; step < maxsteps; ++step) {
    bool done = true; for (auto& c : cr) if (std::isnan(c.t80)) done = false; if (done) break;
    double i0 = d.cur(t, vold[0]); Eigen::VectorXd free = x.cwiseProduct(decay); double f0 = outv[0].dot(free);
    double lo = -0.5, hi = 1.5;
    for (int it = 0; it < 60; ++it) { double mid = (lo + hi) / 2; if (f0 + beta * 0.5 * (i0 + d.cur(t + h, mid)) > mid) lo = mid; else hi = mid; }
    double i = 0.5 * (i0 + d.cur(t + h, (lo + hi) / 2));
    x = free + bg * i;
    for (size_t k = 0; k < nodes.size(); ++k) { double vn = outv[k].dot(x);
      for (auto [lev, p] : {pair{0.2, &cr[k].t20}, pair{0.5, &cr[k].t50}, pair{0.8, &cr[k].t80}})
        if (std::isnan(*p) && vold[k] < lev && vn >= lev) *p = t + h * (lev - vold[k]) / (vn - vold[k]);
      vold[k] = vn; }
    t += h;
  }
  return cr;
}
// admittance moments of a tree rooted at node 0
void moments(const Net& net, double& y1, double& y2, double& y3) {
  int n = net.cap.size(); vector<vector<pair<int, double>>> adj(n); for (auto [a, b, r] : net.res) { adj[a].push_back({b, r}); adj[b].push_back({a, r}); }
  function<array<double, 3>(int, int)> walk = [&](int k, int parent) -> array<double, 3> {
    array<double, 3> y{net.cap[k], 0, 0};
    for (auto [c, r] : adj[k]) if (c != parent) { auto z = walk(c, k);
      y[0] += z[0]; y[1] += z[1] - r * z[0] * z[0]; y[2] += z[2] - 2 * r * z[0] * z[1] + r * r * z[0] * z[0] * z[0]; }
    return y; };
  auto y = walk(0, -1); y1 = y[0]; y2 = y[1]; y3 = y[2];
}
struct Opt { string fit = "ceff"; double h = 0.0002; long maxsteps = 100000000; int shape_slew = -1; bool quiet = false; long count = 0; };
struct Result { double ceff, total, c1, c2, r, vk, imax, ton, t0, dt_ceff, dt_total, st_ceff, ratio; int steps; string fail; vector<Cross> cr; double ceff_tight; };
Result stage(map<string, Table>& tabs, const string& edge, double si, const Net& net, const Opt& o) {
  Result R{}; const Table& D = tabs["cell_" + edge]; const Table& S = tabs[edge + "_transition"];
  auto tv = [&](const Table& t, double c) -> double { if (c > t.i2.back()) return NAN; if (c >= t.i2[0]) return value(t, si, c);
    return value(t, si, t.i2[0]) + (c - t.i2[0]) * (value(t, si, t.i2[1]) - value(t, si, t.i2[0])) / (t.i2[1] - t.i2[0]); };
  int nl = D.i2.size(); double ca = D.i2[nl - 2], cb = D.i2[nl - 1];
  double sfit = o.shape_slew >= 0 ? D.i1[o.shape_slew] : si;
  double a50 = (value(D, sfit, cb) - value(D, sfit, ca)) / (cb - ca), a2080 = (value(S, sfit, cb) - value(S, sfit, ca)) / (cb - ca);
  R.ratio = a2080 / a50;
  auto rat = [&](double vk) { return (A_of(vk, 0.8) - A_of(vk, 0.2)) / A_of(vk, 0.5); };
  if (R.ratio > rat(0) || R.ratio < rat(0.9999)) { R.fail = "ratio"; return R; }
  double lo = 0, hi = 0.9999; for (int it = 0; it < 80; ++it) { double mid = (lo + hi) / 2; if (rat(mid) > R.ratio) lo = mid; else hi = mid; }
  R.vk = (lo + hi) / 2; R.imax = A_of(R.vk, 0.5) / a50;
  double y1, y2, y3; moments(net, y1, y2, y3); R.total = y1;
  if (y2 == 0) { R.c1 = y1; R.c2 = 0; R.r = 0; R.ceff = y1; R.ceff_tight = y1; R.steps = 0; }
  else {
    R.c2 = y2 * y2 / y3; R.c1 = y1 - R.c2; R.r = -y3 * y3 / (y2 * y2 * y2);
    auto F = [&](double c) { double t50 = tv(S, c) / 0.6 / 2, tau = R.r * R.c2; return R.c1 + R.c2 * (1 - tau / t50 * (1 - exp(-t50 / tau))); };
    double a = R.c1, b = y1, ga = F(a) - a, gb = F(b) - b, cnew = b, cold = b; int steps = 0, side = 0; bool ok = false;
    while (steps < 30) { ++steps; cnew = (a * gb - b * ga) / (gb - ga); double gn = F(cnew) - cnew;
      if (fabs(cnew - cold) < 1e-3 * cnew) { ok = true; break; } cold = cnew;
      if ((gn > 0) == (ga > 0)) { a = cnew; ga = gn; if (side == -1) gb /= 2; side = -1; } else { b = cnew; gb = gn; if (side == 1) ga /= 2; side = 1; } }
    R.steps = steps; R.ceff = cnew; if (!ok) { R.fail = "ceff"; return R; }
    double l = R.c1, u = y1; for (int it = 0; it < 200; ++it) { double m = (l + u) / 2; if (F(m) - m > 0) l = m; else u = m; } R.ceff_tight = (l + u) / 2;
  }
  double cfit = o.fit == "ceff" ? R.ceff : o.fit == "total" ? R.total : stod(o.fit);
  R.dt_ceff = tv(D, R.ceff); R.dt_total = tv(D, R.total); R.st_ceff = tv(S, R.ceff);
  double Dt = tv(D, cfit), St = tv(S, cfit); if (std::isnan(Dt)) { R.fail = "above"; return R; }
  Driver d{R.imax, R.vk, 0, 0};
  auto slew_of = [&](double ton) { d.ton = ton; d.t0 = 0; auto r = lumped(d, cfit, o.count > 0 ? 0.00005 : o.h / 4); return r.t80 - r.t20; };
  if (slew_of(0) > St) { R.fail = "ton0"; return R; }
  double tl = 0, th = 5 * St / 0.6 + 0.5; for (int it = 0; it < 50; ++it) { double mid = (tl + th) / 2; if (slew_of(mid) < St) tl = mid; else th = mid; }
  d.ton = (tl + th) / 2; d.t0 = 0; auto r = lumped(d, cfit, o.count > 0 ? 0.00005 : o.h / 4); d.t0 = Dt - r.t50; R.ton = d.ton; R.t0 = d.t0;
  if (o.count > 0) { auto ref = tree_sim(d, net, 0.0002, o.maxsteps); double end = 0; for (auto& c : ref) end = max(end, c.t80);
    R.cr = tree_sim(d, net, (end - d.t0) / o.count, o.count + 2); }
  else R.cr = tree_sim(d, net, o.h, o.maxsteps);
  return R;
}
Net read_net(istream& in, string& edge, double& si) {
  Net n; string key; int k, a, b; double v; string name;
  while (in >> key) {
    if (key == "edge") in >> edge; else if (key == "slew") in >> si; else if (key == "nodes") { in >> k; n.cap.assign(k, 0); }
    else if (key == "cap") { in >> k >> v; n.cap[k] += v; } else if (key == "res") { in >> a >> b >> v; n.res.push_back({a, b, v}); }
    else if (key == "out") { in >> name >> k; n.outs.push_back({name, k}); } else if (key == "end") break;
    else { fprintf(stderr, "bad key %s\n", key.c_str()); exit(2); } }
  return n;
}
int main(int argc, char** argv) {
  // nl2 TABLES NETFILE [fit] [h] [shape_slew_index] [maxsteps]; the net file may hold several stages, each closed by end
  auto tabs = load_tables(argv[1]); ifstream in(argv[2]); Opt o;
  if (argc > 3) o.fit = argv[3]; if (argc > 4) o.h = atof(argv[4]); if (argc > 5) o.shape_slew = atoi(argv[5]); if (argc > 6) o.maxsteps = atol(argv[6]); if (o.h < 0) { o.count = lround(-o.h); o.h = 0.0002; }
  while (true) {
    string edge; double si = NAN; Net net = read_net(in, edge, si); if (net.cap.empty()) break;
    auto R = stage(tabs, edge, si, net, o);
    printf("%s si %.5g total %.6g ceff %.6g tight %.6g steps %d c1 %.5g c2 %.5g r %.5g ratio %.4f vk %.4f imax %.4f ton %.5f t0 %.5f dceff %.5f dtotal %.5f fail %s |",
      edge.c_str(), si, R.total, R.ceff, R.ceff_tight, R.steps, R.c1, R.c2, R.r, R.ratio, R.vk, R.imax, R.ton, R.t0, R.dt_ceff, R.dt_total, R.fail.empty() ? "-" : R.fail.c_str());
    if (R.fail.empty()) { printf(" near %.5f %.5f", R.cr[0].t50, R.cr[0].t80 - R.cr[0].t20);
      for (size_t k = 0; k < net.outs.size(); ++k) printf(" %s %.5f %.5f", net.outs[k].first.c_str(), R.cr[k + 1].t50, R.cr[k + 1].t80 - R.cr[k + 1].t20); }
    printf("\n");
  }
}

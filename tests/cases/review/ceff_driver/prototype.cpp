// prototype: a nonlinear current-source driver fitted to the table, into the exact RC tree
#include <Eigen/Dense>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>
using namespace std;
struct Table { vector<double> i1, i2; vector<vector<double>> v; };
map<string, Table> load_tables(const string& f) {
  map<string, Table> m; ifstream in(f); string name; int n1, n2;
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
// driver: I(t,v) = imax * shape(v) * on(t); v normalised 0..1
int SHAPE = 0;
double shape_of(double vk, double v) { if (v <= vk) return 1.0; if (v >= 1) return 0.0;
  if (SHAPE == 0) return (1 - v) / (1 - vk); double y = (1 - v) / (1 - vk); return 2 * y - y * y; }
double A_of(double vk, double v) { // integral of dv/shape from 0 to v
  if (v <= vk) return v; int n = 2000; double s = vk, a = vk, b = v, h = (b - a) / n;
  for (int i = 0; i < n; ++i) { double x = a + (i + 0.5) * h; s += h / shape_of(vk, x); } return s; }
struct Driver { double imax, vk, t0, ton; double shape(double v) const { return shape_of(vk, v); }
  double on(double t) const { if (t <= t0) return 0; if (ton <= 0 || t >= t0 + ton) return 1; return (t - t0) / ton; }
  double cur(double t, double v) const { return imax * shape(v) * on(t); } };
// lumped C: times of 20, 50, 80%
struct Cross { double t20, t50, t80; };
Cross lumped(const Driver& d, double c, double h) {
  double v = 0, t = d.t0; Cross r{NAN, NAN, NAN};
  while (v < 0.8 + 1e-12 && t < 100) {
    // RK2
    double k1 = d.cur(t, v) / c, k2 = d.cur(t + h, v + h * k1) / c; double vn = v + h * (k1 + k2) / 2;
    auto hit = [&](double lev, double& out) { if (std::isnan(out) && v < lev && vn >= lev) out = t + h * (lev - v) / (vn - v); };
    hit(0.2, r.t20); hit(0.5, r.t50); hit(0.8, r.t80); v = vn; t += h;
  }
  return r;
}
// tree: chain of caps and resistances from node 0
struct Tree { vector<double> cap; vector<double> res; };  // res[k] between k and k+1
Tree make_tree(const string& corner, double kohm, double far_ff, double y_load, int sections = 24) {
  map<string, double> tech{{"tt_025C_1v80", 12.8}, {"ss_100C_1v60", 17.0}, {"ff_n40C_1v95", 9.2}};
  map<string, double> met1{{"tt_025C_1v80", 0.125}, {"ss_100C_1v60", 0.145}, {"ff_n40C_1v95", 0.105}};
  double length = kohm * 1e3 * 0.17 / 12.8, r_li = tech[corner] * length / 0.17 / 1000;
  double c_li = 36.9866e-6 * length * 0.17 + 40.697e-6 * 2 * length, r_m1 = met1[corner] * 2.0 / 0.14 / 1000;
  double c_m1 = 25.7784e-6 * 2 * 0.14 + 40.567e-6 * 2 * 2;
  int n = sections + 2; Tree t; t.cap.assign(n, 0); t.res.clear();
  t.cap[0] += c_m1 / 2; t.cap[1] += c_m1 / 2; t.res.push_back(r_m1);
  for (int k = 0; k < sections; ++k) { t.cap[1 + k] += c_li / sections / 2; t.cap[2 + k] += c_li / sections / 2; t.res.push_back(r_li / sections); }
  t.cap[n - 1] += far_ff / 1000 + y_load; return t;
}
// modal exponential integrator, current into node 0; returns crossings at node 0 and the last node
pair<Cross, Cross> tree_sim(const Driver& d, const Tree& tr, double h) {
  int n = tr.cap.size(); Eigen::MatrixXd g = Eigen::MatrixXd::Zero(n, n);
  for (int k = 0; k + 1 < n; ++k) { double y = 1 / tr.res[k]; g(k, k) += y; g(k + 1, k + 1) += y; g(k, k + 1) -= y; g(k + 1, k) -= y; }
  Eigen::VectorXd s(n); for (int k = 0; k < n; ++k) s(k) = 1 / sqrt(max(tr.cap[k], 1e-9));
  Eigen::MatrixXd m = s.asDiagonal() * g * s.asDiagonal(); Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> es(m);
  Eigen::VectorXd lam = es.eigenvalues(); Eigen::MatrixXd q = es.eigenvectors();
  Eigen::VectorXd b = q.transpose().col(0) * s(0);   // modal input of a unit current at node 0
  Eigen::VectorXd out0 = (q.row(0) * s(0)).transpose(), outn = (q.row(n - 1) * s(n - 1)).transpose();
  Eigen::VectorXd decay(n), gain(n); for (int k = 0; k < n; ++k) { double l = max(lam(k), 0.0); decay(k) = exp(-l * h); gain(k) = l * h < 1e-12 ? h : (1 - decay(k)) / l; }
  Eigen::VectorXd x = Eigen::VectorXd::Zero(n); double t = d.t0, v0 = 0, vn = 0; Cross c0{NAN, NAN, NAN}, cn{NAN, NAN, NAN};
  while ((std::isnan(cn.t80) || std::isnan(c0.t80)) && t < 200) {
    double i0 = d.cur(t, v0);
    Eigen::VectorXd free = x.cwiseProduct(decay);
    double f0 = out0.dot(free), beta = out0.dot(b.cwiseProduct(gain));
    // v = f0 + beta * (i0 + I(t+h, v)) / 2, the right side falls with v: bisection
    double lo = -0.5, hi = 1.5;
    for (int it = 0; it < 60; ++it) { double mid = (lo + hi) / 2; if (f0 + beta * 0.5 * (i0 + d.cur(t + h, mid)) > mid) lo = mid; else hi = mid; }
    double vnew = (lo + hi) / 2; double i = 0.5 * (i0 + d.cur(t + h, vnew));
    Eigen::VectorXd xn = free + b.cwiseProduct(gain) * i;
    double a0 = out0.dot(xn), an = outn.dot(xn);
    auto hit = [&](double vold, double vnew, double lev, double& out) { if (std::isnan(out) && vold < lev && vnew >= lev) out = t + h * (lev - vold) / (vnew - vold); };
    for (auto [lev, p0, pn] : {tuple{0.2, &c0.t20, &cn.t20}, tuple{0.5, &c0.t50, &cn.t50}, tuple{0.8, &c0.t80, &cn.t80}}) { hit(v0, a0, lev, *p0); hit(vn, an, lev, *pn); }
    x = xn; v0 = a0; vn = an; t += h;
  }
  return {c0, cn};
}
int main(int argc, char** argv) {
  string corner = argv[1]; string fitload = argc > 2 ? argv[2] : "ceff"; double h = argc > 3 ? atof(argv[3]) : 0.0002;
  string slopes = argc > 4 ? argv[4] : "last"; SHAPE = argc > 5 ? atoi(argv[5]) : 0;
  auto tabs = load_tables("tab_" + corner + ".txt"); ifstream pin("pts_" + corner + ".txt");
  double kohm, far, si, yl, dn, sn, nn, ce, total; string edge;
  map<string, tuple<double, double, double, string>> worst;
  while (pin >> kohm >> far >> edge >> si >> yl >> dn >> sn >> nn) {
    string cs, ts; pin >> cs >> ts; ce = cs == "nan" ? NAN : stod(cs); total = stod(ts);
    const Table& D = tabs["cell_" + edge]; const Table& S = tabs[edge + "_transition"];
    auto dly = [&](const Table& t, double c) { if (c >= t.i2[0]) return value(t, si, c);
      return value(t, si, t.i2[0]) + (c - t.i2[0]) * (value(t, si, t.i2[1]) - value(t, si, t.i2[0])) / (t.i2[1] - t.i2[0]); };
    // shape from the slopes of delay and slew
    int nl = D.i2.size(); double ca, cb;
    if (slopes == "last") { ca = D.i2[nl - 2]; cb = D.i2[nl - 1]; }
    else { int j = seg(D.i2, total); ca = D.i2[j]; cb = D.i2[j + 1]; }
    double a50 = (dly(D, cb) - dly(D, ca)) / (cb - ca), a2080 = (dly(S, cb) - dly(S, ca)) / (cb - ca) ;  // ns/pF
    double ratio = a2080 / a50;
    // A(v) per unit 1/imax: v<=vk: v; else vk + (1-vk) ln((1-vk)/(1-v))
    auto A = [](double vk, double v) { return A_of(vk, v); };
    auto rat = [&](double vk) { return (A(vk, 0.8) - A(vk, 0.2)) / A(vk, 0.5); };
    double lo = 0, hi = 0.999; // rat decreasing in vk from 2 to 1.2
    if (ratio >= rat(0)) hi = 0; else if (ratio <= rat(0.999)) lo = 0.999; else for (int it = 0; it < 80; ++it) { double mid = (lo + hi) / 2; if (rat(mid) > ratio) lo = mid; else hi = mid; }
    double vk = (lo + hi) / 2; double imax = A(vk, 0.5) / a50;  // pF/ns
    auto tree0 = make_tree(corner, kohm, far, yl);
    // pi from the chain's admittance moments
    double y1 = tree0.cap.back(), y2 = 0, y3 = 0;
    for (int k = (int)tree0.cap.size() - 2; k >= 0; --k) { double r = tree0.res[k]; double n2 = y2 - r * y1 * y1, n3 = y3 - 2 * r * y1 * y2 + r * r * y1 * y1 * y1; y2 = n2; y3 = n3; y1 += tree0.cap[k]; }
    double pc2 = y2 * y2 / y3, pc1 = y1 - pc2, pr = -y3 * y3 / (y2 * y2 * y2);
    auto F = [&](double c) { double t50 = dly(S, c) / 0.6 / 2, tau = pr * pc2; return pc1 + pc2 * (1 - tau / t50 * (1 - exp(-t50 / tau))); };
    double ca_ = max(pc1, 1e-6), cb_ = y1, ga = F(ca_) - ca_, gb = F(cb_) - cb_, cnew = cb_, cold = cb_; int steps = 0, side = 0;
    while (steps < 30) { ++steps; cnew = (ca_ * gb - cb_ * ga) / (gb - ga); double gn = F(cnew) - cnew;
      if (fabs(cnew - cold) < 1e-3 * cnew) break; cold = cnew;
      if ((gn > 0) == (ga > 0)) { ca_ = cnew; ga = gn; if (side == -1) gb /= 2; side = -1; } else { cb_ = cnew; gb = gn; if (side == 1) ga /= 2; side = 1; } }
    static int maxsteps = 0; if (steps > maxsteps) { maxsteps = steps; fprintf(stderr, "illinois steps %d (csv %g, ours %g)\n", steps, ce, cnew); }
    double cfit = fitload == "ceff" ? cnew : fitload == "csv" ? (std::isnan(ce) ? total : ce) : fitload == "total" ? total : stod(fitload);
    Driver d{imax, vk, 0, 0};
    double Dt = dly(D, cfit), St = dly(S, cfit);
    auto slew_of = [&](double ton) { d.ton = ton; d.t0 = 0; auto r = lumped(d, cfit, h / 4); return r.t80 - r.t20; };
    double tl = 0, th = 5 * St / 0.6 + 0.5;
    static int zero = 0; if (slew_of(0) >= St) { d.ton = 0; fprintf(stderr, "ton zero %d\n", ++zero); } else { for (int it = 0; it < 50; ++it) { double mid = (tl + th) / 2; if (slew_of(mid) < St) tl = mid; else th = mid; } d.ton = (tl + th) / 2; }
    d.t0 = 0; auto r = lumped(d, cfit, h / 4); d.t0 = Dt - r.t50;
    auto tree = make_tree(corner, kohm, far, yl);
    auto [c0, cn] = tree_sim(d, tree, h);
    double elm = 0, down = 0; { vector<double> dn_(tree.cap.size()); double acc = 0; for (int k = tree.cap.size() - 1; k >= 0; --k) { acc += tree.cap[k]; dn_[k] = acc; } for (size_t k = 0; k + 1 < tree.cap.size(); ++k) elm += tree.res[k] * dn_[k + 1]; }
    double rss = sqrt(St * St + pow(log(4.0) * elm, 2)); double er = (rss - sn) / sn;
    static double worst_rss = 0, worst_mod = 0; if (fabs(er) > fabs(worst_rss)) { worst_rss = er; fprintf(stderr, "rss slew worst %+.1f%%\n", 100 * er); }
    double e = (cn.t50 - dn) / dn, es = ((cn.t80 - cn.t20) - sn) / sn, en = (c0.t50 - nn) / nn;
    char key[64]; snprintf(key, 64, "%.2f %.0f %s", kohm, far, edge.c_str());
    auto& w = worst[key]; if (fabs(e) > fabs(get<0>(w))) { char at[160]; snprintf(at, 160, "si %.4f yl %.4f vk %.3f imax %.3f ton %.4f pred %.4f ng %.4f near %.4f/%.4f", si, yl, vk, imax, d.ton, cn.t50, dn, c0.t50, nn); get<0>(w) = e; get<3>(w) = at; }
    if (fabs(es) > fabs(get<1>(w))) get<1>(w) = es; if (fabs(en) > fabs(get<2>(w))) get<2>(w) = en;
  }
  for (auto& [k, w] : worst) printf("%s %s: delay %+.1f%% far slew %+.1f%% near %+.1f%% | %s\n", corner.c_str(), k.c_str(), 100 * get<0>(w), 100 * get<1>(w), 100 * get<2>(w), get<3>(w).c_str());
}

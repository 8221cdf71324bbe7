// ----------------------------------------------------------------------------
// linalg.cpp      Small dense matrices, exponential and eigensystem
// ----------------------------------------------------------------------------
#include "linalg.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace model {

namespace {

constexpr double epsilon = std::numeric_limits<double>::epsilon();

double magnitude(double v) { return std::fabs(v); }
double magnitude(const Complex &v) { return std::abs(v); }

template <typename T> Dense<T> lu_solve(Dense<T> a, Dense<T> b) {
  const std::size_t n = a.rows;
  if (a.cols != n || b.rows != n)
    throw std::invalid_argument("solve: shape mismatch");

  double scale = 0.0;
  for (const auto &v : a.data)
    scale = std::max(scale, magnitude(v));

  // Forward elimination
  for (std::size_t k = 0; k < n; ++k) {
    std::size_t pivot = k;
    for (std::size_t i = k + 1; i < n; ++i)
      if (magnitude(a(i, k)) > magnitude(a(pivot, k)))
        pivot = i;
    if (magnitude(a(pivot, k)) <= scale * 1e3 * epsilon * n || scale == 0.0)
      throw std::runtime_error("solve: singular matrix");
    if (pivot != k) {
      for (std::size_t j = 0; j < n; ++j)
        std::swap(a(k, j), a(pivot, j));
      for (std::size_t j = 0; j < b.cols; ++j)
        std::swap(b(k, j), b(pivot, j));
    }
    for (std::size_t i = k + 1; i < n; ++i) {
      T factor = a(i, k) / a(k, k);
      if (factor == T(0))
        continue;
      for (std::size_t j = k; j < n; ++j)
        a(i, j) -= factor * a(k, j);
      for (std::size_t j = 0; j < b.cols; ++j)
        b(i, j) -= factor * b(k, j);
    }
  }

  // Back substitution
  for (std::size_t col = 0; col < b.cols; ++col)
    for (std::size_t ii = n; ii-- > 0;) {
      T sum = b(ii, col);
      for (std::size_t j = ii + 1; j < n; ++j)
        sum -= a(ii, j) * b(j, col);
      b(ii, col) = sum / a(ii, ii);
    }
  return b;
}

} // namespace

double norm_one(const Matrix &a) {
  double best = 0.0;
  for (std::size_t j = 0; j < a.cols; ++j) {
    double sum = 0.0;
    for (std::size_t i = 0; i < a.rows; ++i)
      sum += std::fabs(a(i, j));
    best = std::max(best, sum);
  }
  return best;
}

CMatrix to_complex(const Matrix &a) {
  CMatrix c(a.rows, a.cols);
  for (std::size_t i = 0; i < a.data.size(); ++i)
    c.data[i] = a.data[i];
  return c;
}

Matrix solve(const Matrix &a, const Matrix &b) { return lu_solve(a, b); }
CMatrix solve(const CMatrix &a, const CMatrix &b) { return lu_solve(a, b); }
CMatrix inverse(const CMatrix &a) { return lu_solve(a, CMatrix::identity(a.rows)); }

// ----------------------------------------------------------------------------
// Matrix exponential
// ----------------------------------------------------------------------------
Matrix expm(const Matrix &a) {
  static const double b[14] = {64764752532480000.0, 32382376266240000.0, 7771770303897600.0,
                               1187353796428800.0,  129060195264000.0,   10559470521600.0,
                               670442572800.0,      33522128640.0,       1323241920.0,
                               40840800.0,          960960.0,            16380.0,
                               182.0,               1.0};
  const double theta13 = 5.371920351148152;
  const std::size_t n = a.rows;

  double norm = norm_one(a);
  int squarings = 0;
  if (norm > theta13)
    squarings = static_cast<int>(std::ceil(std::log2(norm / theta13)));
  Matrix x = std::ldexp(1.0, -squarings) * a;

  // Pade numerator and denominator
  Matrix ident = Matrix::identity(n);
  Matrix x2 = x * x;
  Matrix x4 = x2 * x2;
  Matrix x6 = x4 * x2;

  Matrix inner_u = b[13] * x6 + b[11] * x4 + b[9] * x2;
  Matrix u = x * (x6 * inner_u + b[7] * x6 + b[5] * x4 + b[3] * x2 + b[1] * ident);
  Matrix inner_v = b[12] * x6 + b[10] * x4 + b[8] * x2;
  Matrix v = x6 * inner_v + b[6] * x6 + b[4] * x4 + b[2] * x2 + b[0] * ident;

  Matrix p = v + u;
  Matrix q = v + (-1.0) * u;
  Matrix r = solve(q, p);

  // Undo the scaling
  for (int i = 0; i < squarings; ++i)
    r = r * r;
  return r;
}

// ----------------------------------------------------------------------------
// Complex Schur form and eigenvectors
// ----------------------------------------------------------------------------
void eigensystem(const Matrix &a, std::vector<Complex> &values, CMatrix &vectors) {
  const std::size_t n = a.rows;
  CMatrix h = to_complex(a);
  CMatrix q = CMatrix::identity(n);
  double norm = std::max(norm_one(a), 1e-300);

  // Hessenberg reduction by Householder reflections
  for (std::size_t k = 0; k + 2 < n; ++k) {
    double alpha_norm = 0.0;
    for (std::size_t i = k + 1; i < n; ++i)
      alpha_norm += std::norm(h(i, k));
    alpha_norm = std::sqrt(alpha_norm);
    if (alpha_norm == 0.0)
      continue;

    std::vector<Complex> w(n, 0.0);
    Complex x0 = h(k + 1, k);
    Complex phase = std::abs(x0) > 0.0 ? x0 / std::abs(x0) : Complex(1.0);
    for (std::size_t i = k + 1; i < n; ++i)
      w[i] = h(i, k);
    w[k + 1] += phase * alpha_norm;
    double w_norm = 0.0;
    for (std::size_t i = k + 1; i < n; ++i)
      w_norm += std::norm(w[i]);
    if (w_norm == 0.0)
      continue;

    // H = (I - 2 w w^H / |w|^2) H (I - 2 w w^H / |w|^2)
    for (std::size_t j = 0; j < n; ++j) {
      Complex dot = 0.0;
      for (std::size_t i = k + 1; i < n; ++i)
        dot += std::conj(w[i]) * h(i, j);
      dot *= 2.0 / w_norm;
      for (std::size_t i = k + 1; i < n; ++i)
        h(i, j) -= w[i] * dot;
    }
    for (std::size_t i = 0; i < n; ++i) {
      Complex dot = 0.0;
      for (std::size_t j = k + 1; j < n; ++j)
        dot += h(i, j) * w[j];
      dot *= 2.0 / w_norm;
      for (std::size_t j = k + 1; j < n; ++j)
        h(i, j) -= dot * std::conj(w[j]);
    }
    for (std::size_t i = 0; i < n; ++i) {
      Complex dot = 0.0;
      for (std::size_t j = k + 1; j < n; ++j)
        dot += q(i, j) * w[j];
      dot *= 2.0 / w_norm;
      for (std::size_t j = k + 1; j < n; ++j)
        q(i, j) -= dot * std::conj(w[j]);
    }
    for (std::size_t i = k + 2; i < n; ++i)
      h(i, k) = 0.0;
  }

  // Shifted QR iteration with Givens rotations
  std::size_t high = n == 0 ? 0 : n - 1;
  int iterations = 0;
  int since_deflation = 0;
  std::vector<double> cosines(n);
  std::vector<Complex> sines(n);

  while (high > 0) {
    if (++iterations > 200 * static_cast<int>(n))
      throw std::runtime_error("eigensystem: QR iteration did not converge");

    std::size_t low = high;
    while (low > 0) {
      double local = std::abs(h(low, low)) + std::abs(h(low - 1, low - 1));
      if (local == 0.0)
        local = norm;
      if (std::abs(h(low, low - 1)) <= epsilon * local) {
        h(low, low - 1) = 0.0;
        break;
      }
      --low;
    }
    if (low == high) {
      --high;
      since_deflation = 0;
      continue;
    }
    ++since_deflation;

    // Wilkinson shift from the trailing block, exceptional every tenth sweep
    Complex ta = h(high - 1, high - 1), tb = h(high - 1, high);
    Complex tc = h(high, high - 1), td = h(high, high);
    Complex half = 0.5 * (ta - td);
    Complex root = std::sqrt(half * half + tb * tc);
    Complex mu1 = 0.5 * (ta + td) + root, mu2 = 0.5 * (ta + td) - root;
    Complex shift = std::abs(mu1 - td) < std::abs(mu2 - td) ? mu1 : mu2;
    if (since_deflation % 10 == 0)
      shift = td + 0.75 * std::abs(tc);

    for (std::size_t i = low; i <= high; ++i)
      h(i, i) -= shift;

    for (std::size_t k = low; k < high; ++k) {
      Complex x = h(k, k), y = h(k + 1, k);
      double r = std::hypot(std::abs(x), std::abs(y));
      double c;
      Complex s;
      if (r == 0.0) {
        c = 1.0;
        s = 0.0;
      } else if (std::abs(x) == 0.0) {
        c = 0.0;
        s = std::conj(y) / std::abs(y);
      } else {
        c = std::abs(x) / r;
        s = (x / std::abs(x)) * std::conj(y) / r;
      }
      cosines[k] = c;
      sines[k] = s;
      for (std::size_t j = k; j < n; ++j) {
        Complex top = h(k, j), bottom = h(k + 1, j);
        h(k, j) = c * top + s * bottom;
        h(k + 1, j) = -std::conj(s) * top + c * bottom;
      }
    }
    for (std::size_t k = low; k < high; ++k) {
      double c = cosines[k];
      Complex s = sines[k];
      std::size_t last = std::min(k + 2, high);
      for (std::size_t i = 0; i <= last; ++i) {
        Complex left = h(i, k), right = h(i, k + 1);
        h(i, k) = c * left + std::conj(s) * right;
        h(i, k + 1) = -s * left + c * right;
      }
      for (std::size_t i = 0; i < n; ++i) {
        Complex left = q(i, k), right = q(i, k + 1);
        q(i, k) = c * left + std::conj(s) * right;
        q(i, k + 1) = -s * left + c * right;
      }
    }

    for (std::size_t i = low; i <= high; ++i)
      h(i, i) += shift;
  }

  // Eigenvectors of the triangular factor
  values.assign(n, 0.0);
  for (std::size_t k = 0; k < n; ++k)
    values[k] = h(k, k);

  CMatrix y(n, n);
  for (std::size_t k = 0; k < n; ++k) {
    y(k, k) = 1.0;
    for (std::size_t jj = k; jj-- > 0;) {
      Complex sum = 0.0;
      for (std::size_t i = jj + 1; i <= k; ++i)
        sum += h(jj, i) * y(i, k);
      if (sum == Complex(0.0))
        continue;
      Complex denominator = h(jj, jj) - values[k];
      if (std::abs(denominator) < epsilon * norm)
        denominator = epsilon * norm;
      y(jj, k) = -sum / denominator;
    }
  }

  vectors = q * y;
  for (std::size_t k = 0; k < n; ++k) {
    double length = 0.0;
    for (std::size_t i = 0; i < n; ++i)
      length += std::norm(vectors(i, k));
    length = std::sqrt(length);
    for (std::size_t i = 0; i < n; ++i)
      vectors(i, k) /= length;
  }
}

} // namespace model

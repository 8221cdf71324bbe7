// ----------------------------------------------------------------------------
// linalg.hpp      Small dense matrices, exponential and eigensystem
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace model {

using Complex = std::complex<double>;

template <typename T> struct Dense {
  std::size_t rows = 0;
  std::size_t cols = 0;
  std::vector<T> data;

  Dense() = default;
  Dense(std::size_t r, std::size_t c) : rows(r), cols(c), data(r * c, T(0)) {}

  T &operator()(std::size_t i, std::size_t j) { return data[i * cols + j]; }
  const T &operator()(std::size_t i, std::size_t j) const { return data[i * cols + j]; }

  static Dense identity(std::size_t n) {
    Dense m(n, n);
    for (std::size_t i = 0; i < n; ++i)
      m(i, i) = T(1);
    return m;
  }
};

using Matrix = Dense<double>;
using CMatrix = Dense<Complex>;

// ----------------------------------------------------------------------------
// Arithmetic
// ----------------------------------------------------------------------------
template <typename T> Dense<T> operator*(const Dense<T> &a, const Dense<T> &b) {
  Dense<T> c(a.rows, b.cols);
  for (std::size_t i = 0; i < a.rows; ++i)
    for (std::size_t k = 0; k < a.cols; ++k) {
      T aik = a(i, k);
      if (aik == T(0))
        continue;
      for (std::size_t j = 0; j < b.cols; ++j)
        c(i, j) += aik * b(k, j);
    }
  return c;
}

template <typename T> Dense<T> operator+(const Dense<T> &a, const Dense<T> &b) {
  Dense<T> c = a;
  for (std::size_t i = 0; i < c.data.size(); ++i)
    c.data[i] += b.data[i];
  return c;
}

template <typename T> Dense<T> operator*(T s, const Dense<T> &a) {
  Dense<T> c = a;
  for (auto &v : c.data)
    v *= s;
  return c;
}

double norm_one(const Matrix &a);
CMatrix to_complex(const Matrix &a);

// ----------------------------------------------------------------------------
// Solvers
// ----------------------------------------------------------------------------
// Solves a x = b for every column of b, with partial pivoting. Throws on a
// singular matrix.
Matrix solve(const Matrix &a, const Matrix &b);
CMatrix solve(const CMatrix &a, const CMatrix &b);
CMatrix inverse(const CMatrix &a);

// ----------------------------------------------------------------------------
// Exponential and eigensystem
// ----------------------------------------------------------------------------
// exp(a) by scaling and squaring with the degree-13 Pade approximant
Matrix expm(const Matrix &a);

// Eigenvalues and right eigenvectors (columns of vectors) of a real matrix
// through a complex Schur form. Throws when the iteration does not converge.
void eigensystem(const Matrix &a, std::vector<Complex> &values, CMatrix &vectors);

} // namespace model

; ---------------------------------------------------------------------------
; unsat.smt2 : small problem with no solution
; ---------------------------------------------------------------------------
(set-option :rlimit 20000000)
(set-option :smt.random_seed 7)
(set-option :sat.random_seed 7)
(declare-const x Int)
(assert (> x 4))
(assert (< x 3))
(check-sat)
(get-info :reason-unknown)

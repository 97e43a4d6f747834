; ---------------------------------------------------------------------------
; rlimit.smt2 : cubic problem stopped by a tiny resource limit
; ---------------------------------------------------------------------------
(set-option :rlimit 1000)
(set-option :smt.random_seed 7)
(set-option :sat.random_seed 7)
(declare-const x Int)
(declare-const y Int)
(declare-const z Int)
(assert (= (+ (* x x x) (* y y y) (* z z z)) 33))
(check-sat)
(get-info :reason-unknown)

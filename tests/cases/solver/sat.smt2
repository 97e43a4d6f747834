; ---------------------------------------------------------------------------
; sat.smt2 : small satisfiable problem with Int and Bool values
; ---------------------------------------------------------------------------
(set-option :rlimit 20000000)
(set-option :smt.random_seed 7)
(set-option :sat.random_seed 7)
(declare-const x Int)
(declare-const y Int)
(declare-const b Bool)
(assert (and (> x 2) (< x 4)))
(assert (= y (- 2)))
(assert (not b))
(check-sat)
(get-info :reason-unknown)

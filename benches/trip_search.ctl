* trip-point search for the column benches, included inside a .control block once the held state
* is known: row 0 holds the 0 and row 1 the 1. Needs what read.ctl needs, and nominal, resolution
* and most; writes reads.txt and leaves lower, upper, guess (the bitline at the sense instant of
* the nominal read) and reads_made by stored value.

* a 0 fails as vref rises, a 1 as it falls
let fail_side = 1 - 2*vector(2)
let guess = vector(2)*0
let lower = vector(2)*0
let upper = vector(2)*0
let reads_made = vector(2)*0

echo "stored vref q rbl sn" > reads.txt
let stored = 0
while stored lt 2
  let side = fail_side[stored]
  let reads = 0
  let bracketed = 0
  let found = 0
  let level = nominal
  let anchor = nominal
  let anchor_correct = 1
  while found = 0
    if reads ge most
      echo "error: no crossing within $&most reads of the stored $&stored"
      quit 1
    end
    let read_row = stored
    let read_level = level
.include read.ctl
    let sn = held[stored]
    echo "$&stored $&level $&q_read $&rbl $&sn" >> reads.txt
    let correct = 0
    if decided = stored
      let correct = 1
    end
    let reads = reads + 1

    * the first read is at nominal vref, the second 10 mV inside the bitline level, then the
    * search hunts from there with doubling strides and halves the bracket once it has one
    if reads = 1
      let guess[stored] = rbl
      let anchor_correct = correct
      let next_level = rbl - side*resolution/2
    else
      if bracketed
        if correct = anchor_correct
          let lower[stored] = level
        else
          let upper[stored] = level
        end
      else
        if reads gt 2
          if correct ne anchor_correct
            let bracketed = 1
            let lower[stored] = anchor
            let upper[stored] = level
          end
        end
        if bracketed = 0
          let anchor = level
          let anchor_correct = correct
          let direction = side
          if correct = 0
            let direction = -side
          end
          let next_level = level + direction*resolution*2^(reads - 1)
        end
      end
      if bracketed
        if abs(upper[stored] - lower[stored]) le resolution + 1u
          let found = 1
        end
        let next_level = (lower[stored] + upper[stored])/2
      end
    end
    let level = next_level
  end
  let reads_made[stored] = reads
  let stored = stored + 1
end

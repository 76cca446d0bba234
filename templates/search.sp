* ---- {{ task }} point {{ point }}
let rc = {{ related_ramp }}
let rd = {{ data_ramp }}
{% if first %}let val_{{ table }} = vector({{ count }}) * 0
let got_{{ table }} = vector({{ count }}) * 0
{% endif %}let guessed = 0
let guess = 0
let half = {{ bracket }}
let below = -1
{% if seed is not none %}let guess = {{ seed }}
let guessed = 1
{% endif %}{% for solved, formula, half, below in predictions %}if guessed = 0
  if {{ solved }}
    let guess = {{ formula }}
    let half = {{ half }}
    let below = {{ below }}
    let guessed = 1
  end
end
{% endfor %}* bracket ends on the resolution grid, so a value does not depend on its prediction
* A prediction is of the passing end, so a bracket of one resolution closes on
* the grid point nearest to it, and a wider one holds that point at its middle
* unless the way places it
if guessed = 1
  let steps = floor(2 * half / {{ resolution }} + 0.5)
  if steps < 1
    let steps = 1
  end
  if below < 0
    let below = floor((steps + 1) / 2)
  end
  let lo = (floor(guess / {{ resolution }} + 0.5) - below) * {{ resolution }}
  let hi = lo + steps * {{ resolution }}
else
  let lo = {{ wide_lo }}
  let hi = {{ wide_hi }}
end
if lo < {{ wide_lo }}
  let lo = {{ wide_lo }}
end
if hi > {{ wide_hi }}
  let hi = {{ wide_hi }}
end
if hi <= lo
  let lo = {{ wide_lo }}
  let hi = {{ wide_hi }}
end
let relax = {{ relax_base }} + rc + rd
let phase = {{ 0 if relaxed else 1 }}
let grow = 0
let hiknown = 0
let refdly = 0
let ok = 1
let why = 0
let trials = 0
let pass = 0
let dly = 0
let t = 0
let width = 0
{% for node, load in loads %}alter c{{ node }} = {{ load }}
{% endfor %}{% for node, pwl in statics %}compose pw_{{ node }} values {{ pwl }}
alter @v{{ node }}[pwl] = pw_{{ node }}
{% endfor %}while phase < 4
  if phase = 2
    if hiknown = 1
      let phase = 3
    end
  end
  if phase = 3
    * a bracket one resolution wide is done, whatever the rounding of hi - lo
    if hi - lo <= {{ resolution }} * 1.000001
      let phase = 4
      break
    end
  end
  if phase = 0
    let t = relax
  end
  if phase = 1
    let t = lo
  end
  if phase = 2
    let t = hi
  end
  if phase = 3
    let t = floor((lo + hi) / (2 * {{ resolution }}) + 0.5) * {{ resolution }}
  end

  * edge times
{{ timing }}
  tran 1p $&tstop 0 {{ max_step }}
  let trials = trials + 1
  let m_tl = -1
  let m_tl = time[length(time) - 1]
  if m_tl < tstop - 1e-12
    echo "VN {{ task }} {{ point }} transient stopped early, repeated with a largest step of {{ retry_step }}"
    destroy all
    tran 1p $&tstop 0 {{ retry_step }}
    let m_tl = -1
    let m_tl = time[length(time) - 1]
  end
  if m_tl < tstop - 1e-12
    let ok = 0
    let why = 3
    let phase = 4
  end

  * judge the trial
{{ judge }}
  destroy all

  * bracket and bisection
  if phase = 0
    if pass = 1
      let refdly = dly
      let phase = 1
    else
      let ok = 0
      let why = 1
      let phase = 4
    end
  else
    if phase = 1
      if pass = 0
        let phase = 2
      else
        * a miss widens the bracket until it reaches the wide bracket's end
        if lo <= {{ wide_lo }}
          let ok = 0
          let why = 2
          let phase = 4
        else
          let width = hi - lo
          let hi = lo
          let lo = lo - 2 * width
          if lo < {{ wide_lo }}
            let lo = {{ wide_lo }}
          end
          let hiknown = 1
          let grow = grow + 1
        end
      end
    else
      if phase = 2
        if pass = 1
          let phase = 3
        else
          if hi >= {{ wide_hi }}
            let ok = 0
            let why = 2
            let phase = 4
          else
            let width = hi - lo
            let lo = hi
            let hi = hi + 2 * width
            if hi > {{ wide_hi }}
              let hi = {{ wide_hi }}
            end
            let grow = grow + 1
          end
        end
      else
        if phase = 3
          if pass = 1
            let hi = t
          else
            let lo = t
          end
        end
      end
    end
  end
end
if ok = 1
  let val_{{ table }}[{{ point }}] = hi
  let got_{{ table }}[{{ point }}] = 1
  let r_value = hi * 1e12
  let r_ref = refdly * 1e12
  echo "VR {{ task }} {{ point }} value=$&r_value reference=$&r_ref trials=$&trials grow=$&grow"
else
  let r_lo = lo * 1e12
  let r_hi = hi * 1e12
  echo "VF {{ task }} {{ point }} search failed code=$&why lo=$&r_lo hi=$&r_hi trials=$&trials"
end

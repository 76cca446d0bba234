* ---- {{ task }} point {{ point }}
{% for node, load in loads %}alter c{{ node }} = {{ load }}
{% endfor %}{% for node, pwl in sources %}compose pw_{{ node }} values {{ pwl }}
alter @v{{ node }}[pwl] = pw_{{ node }}
{% endfor %}tran 1p {{ tstop }} 0 {{ max_step }}
let m_tl = -1
let m_tl = time[length(time) - 1]
let m_rise = -1
let m_fall = -1
meas tran m_rise integ i(v{{ pin }}) from={{ rise_from }} to={{ rise_to }}
meas tran m_fall integ i(v{{ pin }}) from={{ fall_from }} to={{ fall_to }}
let r_rise = m_rise * 1e15
let r_fall = m_fall * 1e15
let failed = 0
if m_rise = -1
  let failed = 1
end
if m_fall = -1
  let failed = 1
end
if m_tl < {{ tstop_check }}
  echo "VF {{ task }} {{ point }} transient stopped early"
else
  if failed = 1
    echo "VF {{ task }} {{ point }} a measure failed"
  else
    echo "VR {{ task }} {{ point }} charge_rise=$&r_rise charge_fall=$&r_fall"
  end
end
destroy all
